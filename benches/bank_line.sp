output bank, supply from 1.62 to 1.98 V

* Supply
* Swept in DC from 1.62 to 1.98 V. The ideal gate-line emulation has no dead
* state, and its transient stopped on 'timestep too small' at the end of a
* supply ramp once the finger became w=0.5 l=16.
vdd vdd 0 {vdd}
vbank vdd vdd_bank 0

* PTAT and CTAT gate lines, tracking the supply
.include benches/bank_emulation.inc

* Trim code 8 through 1 kOhm
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vdd 1k

* The test copies' drains go straight to vss, as test_mux dumps them with nothing selected.
xdut ptat_g ptat_c ctat_g ctat_c trim0 trim1 trim2 trim3
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 vdd_bank 0
+ 0 0 0 vdd_bank
+ output_bank

* Next stages, diode-connected nfets
vsense0 iout0 load0 0
vsense1 iout1 load1 0
vsense2 iout2 load2 0
vsense3 iout3 load3 0
vsense4 iout4 load4 0
vsense5 iout5 load5 0
vsense6 iout6 load6 0
vsense7 iout7 load7 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload5 load5 load5 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload6 load6 load6 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload7 load7 load7 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
dc vdd 1.62 1.98 0.02
let iout = (i(vsense0) + i(vsense1) + i(vsense2) + i(vsense3) + i(vsense4) + i(vsense5) + i(vsense6) + i(vsense7))/8
let vds = v(xdut.turnaround_out_drain)
let vds_cascode = v(xdut.bank_g) - v(xdut.turnaround_out_drain)
let idd = i(vbank) - 8*iout
meas dc iout_max max iout
meas dc iout_min min iout
meas dc iout_average avg iout
meas dc vds_min min vds
meas dc vds_max max vds
meas dc vds_cascode_min min vds_cascode
meas dc idd_max max idd
let change = 100*(iout_max - iout_min)/iout_average
let iout_ua = 1e6*iout_average
let idd_ua = 1e6*idd_max

* Liveness
* The mean output inside the range the trim can still bring to 10 uA, over the whole sweep
let alive = (iout_min gt 8.42u) and (iout_max lt 12.7u)
if alive = 0
  echo "output out of range, mean $&iout_ua uA"
  let change = 100
end
echo "change_pct = $&change"
echo "iout_ua = $&iout_ua"
echo "turnaround_vds_min_v = $&vds_min"
echo "turnaround_vds_max_v = $&vds_max"
echo "turnaround_cascode_vds_min_v = $&vds_cascode_min"
echo "bank_idd_max_ua = $&idd_ua"
.endc
.end
