pnp_05v5 emitter curves of Q1, Q8 and Q3 at -40, 27 and 125 C

* ngspice expands $PDK_ROOT. tools.weighting replaces this line with the
* kit and corner in use.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* All emitters share one swept source, each through its own ammeter, so
* one sweep gives the three curves. VEB at I_P (Q1, Q8) and at I_P/2 (Q3)
* is read off these curves afterwards, because I_P itself follows
* dVEB/R1(T) and is only known once the stripe law is fitted.
vemitter e 0 dc 0.7

* Q1, one unit
vq1 e e1 dc 0
xq1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q8, eight units
vq8 e e8 dc 0
xq8a 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8b 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8c 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8d 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8e 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8f 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8g 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8h 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q3, one unit
vq3 e e3 dc 0
xq3 0 0 e3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Four columns per file, VEB in volts then the emitter currents of Q1, Q8
* and Q3 in amperes
.control
set num_threads=1
set wr_singlescale
foreach celsius -40 27 125
  option temp = $celsius
  dc vemitter 0.35 1.0 1m
  let iq1 = i(vq1)
  let iq8 = i(vq8)
  let iq3 = i(vq3)
  wrdata pnp_sweep_{$celsius}.dat iq1 iq8 iq3
end
.endc

.end
