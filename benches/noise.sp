Output noise current of IOUT0 into its next stage
.include benches/leaves.inc
* The blocks are wired here as in matte_bias, without test_ctrl. Its Icarus
* design runs once in an ngspice process and is dead for every analysis after
* the first, and this deck needs three. In mission mode TEST_RST_N is low and
* test_ctrl holds both selects low, so all three are tied to VSS. Each output
* drives the next stage of benches/harness.inc, a diode-connected nfet_01v8
* through a 0 V probe.
vdd vdd 0 {vdd} ac 1

* core and loops
xcore ea eb ec rc 0 bjt_core
xmirror ptat_g ptat_c ea eb ec ibias isense vdd core_mirror
xota_ptat eb ea ptat_g vbn hold_ptat hold_ptat_n hold hold_n vdd 0 ota_ptat
xctat ctat_g ctat_c rc vdd ctat_branch
xota_ctat rc ec ctat_g vbn hold_ctat hold_ctat_n hold hold_n vdd 0 ota_ctat
xbias ibias vbn ptat_c ctat_c vdd 0 bias
xstartup isense ptat_g ctat_g rc ec ibias hold_ctat hold_ctat_n hold_ptat hold_ptat_n hold hold_n vdd 0 startup

* output bank at code 8, test copies off
xbank ptat_g ptat_c ctat_g ctat_c 0 0 0 vdd
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 vdd 0
+ ptat_test ctat_test 0 hold_n
+ output_bank
xmux ptat_test ctat_test 0 0 itest 0 vdd 0 test_mux
vitest itest 0 0.6
cwire_ptat_g ptat_g vdd 100f
cwire_ctat_g ctat_g vdd 100f

* output probes and next stages
vprobe0 iout0 load0 0
vprobe1 iout1 load1 0
vprobe2 iout2 load2 0
vprobe3 iout3 load3 0
vprobe4 iout4 load4 0
vprobe5 iout5 load5 0
vprobe6 iout6 load6 0
vprobe7 iout7 load7 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 load5 load5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 load6 load6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload7 load7 load7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IOUT0 as a voltage for .noise, 1 V per A
* The controlled source makes no noise and loads nothing.
hsense sense 0 vprobe0 1

* simulation temperature as a node, for the liveness check
btemperature temperature 0 v=temper

.control
* KLU breaks .noise
option sparse

* operating point
* ngspice's own op fails at some corners, so every analysis starts from a
* transient op with a 10 us supply ramp, as in the loop-gain decks. It is
* taken at 200 and at 250 us and the two states must agree. The noise analysis
* repeats the 250 us transient op, which gives the same state.
set valid = 1
set reason = "none"
save all @m.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id]
optran 0 0 0 0.1u 200u 10u
op
if $sim_status = 0
  let early = v(ptat_g)
  set early_ptat_g = "$&early"
  let early = v(ctat_g)
  set early_ctat_g = "$&early"
  let early = v(eb) - v(ea)
  set early_ptat = "$&early"
  let early = v(rc) - v(ec)
  set early_ctat = "$&early"
  let early = i(vprobe0)
  set early_out = "$&early"
  optran 0 0 0 0.1u 250u 10u
  op
  if $sim_status ne 0
    set valid = 0
    set reason = "the transient op to 250 us did not finish"
  end
else
  set valid = 0
  set reason = "the transient op to 200 us did not finish"
end

* live, settled and regulated
if $valid = 1
  echo "operating point: transient op, 10 us supply ramp, taken at 250 us"
  let outs = vector(8)
  let outs[0] = i(vprobe0)
  let outs[1] = i(vprobe1)
  let outs[2] = i(vprobe2)
  let outs[3] = i(vprobe3)
  let outs[4] = i(vprobe4)
  let outs[5] = i(vprobe5)
  let outs[6] = i(vprobe6)
  let outs[7] = i(vprobe7)
  let iout0_ua = outs[0]*1e6
  let ictat = @m.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id]
  let ictat_ua = ictat*1e6
  let drift_gate_uv = 1e6*max(abs(v(ptat_g) - $early_ptat_g), abs(v(ctat_g) - $early_ctat_g))
  let drift_error_uv = 1e6*max(abs(v(eb) - v(ea) - $early_ptat), abs(v(rc) - v(ec) - $early_ctat))
  let drift_out_ppm = 1e6*abs(outs[0] - $early_out)/abs(outs[0])
  echo "iout0_ua = $&iout0_ua"
  echo "ictat_ua = $&ictat_ua"
  echo "drift_gate_uv = $&drift_gate_uv"
  echo "drift_error_uv = $&drift_error_uv"
  echo "drift_out_ppm = $&drift_out_ppm"
  if (drift_gate_uv gt 100) or (drift_error_uv gt 10) or (drift_out_ppm gt 100)
    set valid = 0
    set reason = "the state still moves between 200 and 250 us"
  end
  if (abs(v(eb) - v(ea)) gt 0.005) or (abs(v(rc) - v(ec)) gt 0.005)
    set valid = 0
    set reason = "a loop is not regulated within 5 mV"
  end
  * outputs the trim can still bring to 10 uA, at code 8
  if (vecmin(outs) lt 8.42e-6) or (vecmax(outs) gt 12.7e-6)
    set valid = 0
    set reason = "an output is outside the trim range of code 8, the core is dead"
  end
  * I_C share of the code-8 output from the weighting, -40 to 125 C
  let celsius = v(temperature)
  let share = 0.486 - 1.466e-3*(celsius - 27) + 3.9e-7*(celsius - 27)^2
  let icnom = share*mean(outs)
  if (ictat lt 0.8*icnom) or (ictat gt 1.2*icnom)
    set valid = 0
    set reason = "I_C is not within 20% of its nominal share"
  end
  if v(hold) gt v(vdd)/2
    set valid = 0
    set reason = "the start-up still holds the loops"
  end
end

* noise, 20 points a decade from 10 Hz to 1 MHz
if $valid = 1
  noise v(sense) vdd dec 20 10 1meg 1
  set total_plot = $curplot
  setplot previous
  let integrated_na = {$total_plot}.onoise_total*1e9
  if length(frequency) ne 101
    set valid = 0
    set reason = "the noise sweep does not have 101 points"
  end
end
if $valid = 1
  * 10 Hz, 1 kHz, 100 kHz and 1 MHz are points 0, 40, 80 and 100
  let points = vector(4)
  let points[1] = 40
  let points[2] = 80
  let points[3] = 100
  let wanted = vector(4)
  let wanted[0] = 10
  let wanted[1] = 1e3
  let wanted[2] = 1e5
  let wanted[3] = 1e6
  let k = 0
  while k lt 4
    let at = points[k]
    if abs(frequency[$&at]/wanted[k] - 1) gt 1e-3
      set valid = 0
      set reason = "the noise sweep misses a reported frequency"
    end
    let k = k + 1
  end
end
if $valid = 1
  let density_10_pa = onoise_spectrum[0]*1e12
  let density_1k_pa = onoise_spectrum[40]*1e12
  let density_100k_pa = onoise_spectrum[80]*1e12
  let density_1meg_pa = onoise_spectrum[100]*1e12

  * poly resistors at 1 kHz
  * Each res_high_po stripe is two kit resistors, head and body, and ngspice
  * gives each its contribution as a density, so they add in squares. The
  * core's stripes go by the instance names of its extraction, R1 first and R2
  * from rc down. A redrawn core, or a run on its schematic, renames them and
  * stops the deck with "no such vector" until these lists follow.
  let r1_sq = 0
  foreach stripe x7 x40
    let r1_sq = r1_sq + onoise_r.xcore.{$stripe}.x0.rbody[40]^2 + onoise_r.xcore.{$stripe}.x0.rhead[40]^2
  end
  let r2_sq = 0
  foreach stripe x11 x36 x16 x29 x30 x19 x21 x8 x1 x26 x43 x31 x20 x2 x27 x24 x44 x25 x18 x3 x17 x10 x35 x23 x4 x32 x38
    let r2_sq = r2_sq + onoise_r.xcore.{$stripe}.x0.rbody[40]^2 + onoise_r.xcore.{$stripe}.x0.rhead[40]^2
  end
  let other_sq = 0
  foreach stripe xbias.xrl xbias.xrf xota_ptat.xr3 xota_ptat.xr4 xota_ptat.xrz xota_ctat.xr3 xota_ctat.xr4 xota_ctat.xrz xstartup.xrr
    let other_sq = other_sq + onoise_r.{$stripe}.x0.rbody[40]^2 + onoise_r.{$stripe}.x0.rhead[40]^2
  end
  let total_sq = onoise_spectrum[40]^2
  let r1_share_1k_pct = 100*r1_sq/total_sq
  let r2_share_1k_pct = 100*r2_sq/total_sq
  let poly_share_1k_pct = 100*(r1_sq + r2_sq + other_sq)/total_sq
  let density_1k_no_poly_pa = 1e12*sqrt(total_sq - r1_sq - r2_sq - other_sq)

  wrdata noise_density.dat onoise_spectrum
  if poly_share_1k_pct le 0
    set valid = 0
    set reason = "the poly resistors make no noise"
  end
end
if $valid = 0
  echo "no valid noise figures: $reason"
  let density_10_pa = -1
  let density_1k_pa = -1
  let density_100k_pa = -1
  let density_1meg_pa = -1
  let integrated_na = -1
  let r1_share_1k_pct = -1
  let r2_share_1k_pct = -1
  let poly_share_1k_pct = -1
  let density_1k_no_poly_pa = -1
end
echo "density_10_pa = $&density_10_pa"
echo "density_1k_pa = $&density_1k_pa"
echo "density_100k_pa = $&density_100k_pa"
echo "density_1meg_pa = $&density_1meg_pa"
echo "integrated_na = $&integrated_na"
echo "r1_share_1k_pct = $&r1_share_1k_pct"
echo "r2_share_1k_pct = $&r2_share_1k_pct"
echo "poly_share_1k_pct = $&poly_share_1k_pct"
echo "density_1k_no_poly_pa = $&density_1k_no_poly_pa"
.endc
.end
