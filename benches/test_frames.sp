test_frames: serial test frames through test_ctrl onto ITEST, and the outputs meanwhile

* Frame starts
* The whole reference runs at code 8 and has settled by 40 us. Each state is
* read from 8 to 11 us after its frame starts, as the tester reads it, and the
* outputs are watched from the first frame to the end.
.param f1=40u f2=52u f3=64u f4=76u f5=88u

vdd vdd 0 pwl(0 0 10u {vdd})
vtrim3 drive_trim3 0 pwl(0 0 10u {vdd})
vtrim2 drive_trim2 0 0
vtrim1 drive_trim1 0 0
vtrim0 drive_trim0 0 0
vrange drive_range 0 0
vitest itest 0 0.6
.include benches/harness.inc

* Tester drivers
* The clock runs at 10 MHz with 3 ns edges, rising at 50 ns into each 100 ns
* slot. It is gated into frames while it is low, so every burst has whole
* pulses. The data changes 5 ns after each falling edge.
vclock clock 0 pulse(0 1 48.5n 3n 3n 47n 100n)
vclock_enable clock_enable 0 pwl(0 0
+ {f1+20n} 0 {f1+21n} 1 {f1+420n} 1 {f1+421n} 0
+ {f2+20n} 0 {f2+21n} 1 {f2+420n} 1 {f2+421n} 0
+ {f3+20n} 0 {f3+21n} 1 {f3+420n} 1 {f3+421n} 0
+ {f4+20n} 0 {f4+21n} 1 {f4+420n} 1 {f4+421n} 0
+ {f5+20n} 0 {f5+21n} 1 {f5+520n} 1 {f5+521n} 0)
bsck drive_sck 0 v={vdd}*v(clock)*v(clock_enable)

* Frames 1001, 1010, 1000, 1001, then 10010
vsdi drive_sdi 0 pwl(0 0
+ {f1+10n} 0 {f1+13n} {vdd} {f1+105n} {vdd} {f1+108n} 0
+ {f1+305n} 0 {f1+308n} {vdd} {f1+430n} {vdd} {f1+433n} 0
+ {f2+10n} 0 {f2+13n} {vdd} {f2+105n} {vdd} {f2+108n} 0
+ {f2+205n} 0 {f2+208n} {vdd} {f2+305n} {vdd} {f2+308n} 0
+ {f3+10n} 0 {f3+13n} {vdd} {f3+105n} {vdd} {f3+108n} 0
+ {f4+10n} 0 {f4+13n} {vdd} {f4+105n} {vdd} {f4+108n} 0
+ {f4+305n} 0 {f4+308n} {vdd} {f4+430n} {vdd} {f4+433n} 0
+ {f5+10n} 0 {f5+13n} {vdd} {f5+105n} {vdd} {f5+108n} 0
+ {f5+305n} 0 {f5+308n} {vdd} {f5+405n} {vdd} {f5+408n} 0)

vcs drive_cs 0 pwl(0 0 10u {vdd}
+ {f1+10n} {vdd} {f1+13n} 0 {f1+430n} 0 {f1+433n} {vdd}
+ {f2+10n} {vdd} {f2+13n} 0 {f2+430n} 0 {f2+433n} {vdd}
+ {f3+10n} {vdd} {f3+13n} 0 {f3+430n} 0 {f3+433n} {vdd}
+ {f4+10n} {vdd} {f4+13n} 0 {f4+430n} 0 {f4+433n} {vdd}
+ {f5+10n} {vdd} {f5+13n} 0 {f5+530n} 0 {f5+533n} {vdd})

vrst drive_rst 0 pwl(0 0 12u 0 12.003u {vdd})

.save v(vdd) v(temperature) i(vitest) v(xdut.sel_ptat) v(xdut.sel_ctat)
+ i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7)
+ v(xdut.ptat_g) v(xdut.ctat_g) v(xdut.rc) v(xdut.ec) v(xdut.hold)
+ @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 0.1u 100u

* ITEST in each state
meas tran i_ptat avg i(vitest) from=48u to=51u
meas tran i_ctat avg i(vitest) from=60u to=63u
meas tran i_iddq avg i(vitest) from=72u to=75u
meas tran i_ptat_again avg i(vitest) from=84u to=87u
meas tran i_long avg i(vitest) from=96u to=99u

* Selects in each state
meas tran p1 avg v(xdut.sel_ptat) from=48u to=51u
meas tran c1 avg v(xdut.sel_ctat) from=48u to=51u
meas tran p2 avg v(xdut.sel_ptat) from=60u to=63u
meas tran c2 avg v(xdut.sel_ctat) from=60u to=63u
meas tran p3 avg v(xdut.sel_ptat) from=72u to=75u
meas tran c3 avg v(xdut.sel_ctat) from=72u to=75u
meas tran p4 avg v(xdut.sel_ptat) from=84u to=87u
meas tran c4 avg v(xdut.sel_ctat) from=84u to=87u
meas tran p5 avg v(xdut.sel_ptat) from=96u to=99u
meas tran c5 avg v(xdut.sel_ctat) from=96u to=99u

* Settled state before the first frame
meas tran vdd_end find v(vdd) at=39u
meas tran base_temp find v(temperature) at=39u
meas tran base_ictat avg @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id] from=36u to=40u
meas tran base_rc avg v(xdut.rc) from=36u to=40u
meas tran base_ec avg v(xdut.ec) from=36u to=40u
meas tran base_hold avg v(xdut.hold) from=36u to=40u
meas tran base_ptat_g avg v(xdut.ptat_g) from=36u to=40u
meas tran base_ctat_g avg v(xdut.ctat_g) from=36u to=40u
meas tran base0 avg i(vprobe0) from=36u to=40u
meas tran base1 avg i(vprobe1) from=36u to=40u
meas tran base2 avg i(vprobe2) from=36u to=40u
meas tran base3 avg i(vprobe3) from=36u to=40u
meas tran base4 avg i(vprobe4) from=36u to=40u
meas tran base5 avg i(vprobe5) from=36u to=40u
meas tran base6 avg i(vprobe6) from=36u to=40u
meas tran base7 avg i(vprobe7) from=36u to=40u

* Worst output step while in test mode
* Each output against its own settled value, from the first frame to the end
let step0 = abs(i(vprobe0)/base0 - 1)
let step1 = abs(i(vprobe1)/base1 - 1)
let step2 = abs(i(vprobe2)/base2 - 1)
let step3 = abs(i(vprobe3)/base3 - 1)
let step4 = abs(i(vprobe4)/base4 - 1)
let step5 = abs(i(vprobe5)/base5 - 1)
let step6 = abs(i(vprobe6)/base6 - 1)
let step7 = abs(i(vprobe7)/base7 - 1)
let ptat_g_move = abs(v(xdut.ptat_g) - base_ptat_g)
let ctat_g_move = abs(v(xdut.ctat_g) - base_ctat_g)
meas tran worst0 max step0 from=40u to=100u
meas tran worst1 max step1 from=40u to=100u
meas tran worst2 max step2 from=40u to=100u
meas tran worst3 max step3 from=40u to=100u
meas tran worst4 max step4 from=40u to=100u
meas tran worst5 max step5 from=40u to=100u
meas tran worst6 max step6 from=40u to=100u
meas tran worst7 max step7 from=40u to=100u
meas tran ptat_g_worst max ptat_g_move from=40u to=100u
meas tran ctat_g_worst max ctat_g_move from=40u to=100u

* Liveness before the frames
let bases = vector(8)
let k = 0
foreach name base0 base1 base2 base3 base4 base5 base6 base7
  let bases[k] = $name
  let k = k + 1
end
* outputs the trim can still bring to 10 uA, at code 8
let alive = (vecmin(bases) gt 8.42e-6) and (vecmax(bases) lt 12.7e-6)
* I_C share of the code-8 output from the weighting, -40 to 125 C
let share = 0.486 - 1.466e-3*(base_temp - 27) + 3.9e-7*(base_temp - 27)^2
let icnom = share*mean(bases)
let alive = alive and (base_ictat gt 0.8*icnom) and (base_ictat lt 1.2*icnom)
let alive = alive and (abs(base_rc - base_ec) lt 0.02) and (base_hold lt vdd_end/2)

* Wrong states
* A select counts as high above 90% and low below 10% of VDD, so a select
* left at mid-supply by an unknown is wrong either way. A copy counts as on
* within 20% of its share of the settled output and off under 10 nA.
let ictat_ideal = icnom
let iptat_ideal = mean(bases) - icnom
let high = 0.9 * vdd_end
let low = 0.1 * vdd_end
let wrong = 0
if (p1 < high) or (c1 > low) or (abs(i_ptat/iptat_ideal - 1) > 0.2)
  let wrong = wrong + 1
end
if (p2 > low) or (c2 < high) or (abs(i_ctat/ictat_ideal - 1) > 0.2)
  let wrong = wrong + 1
end
if (p3 > low) or (c3 > low) or (abs(i_iddq) > 10e-9)
  let wrong = wrong + 1
end
if (p4 < high) or (c4 > low) or (abs(i_ptat_again/iptat_ideal - 1) > 0.2)
  let wrong = wrong + 1
end
if (p5 > low) or (c5 > low) or (abs(i_long) > 10e-9)
  let wrong = wrong + 1
end

* Both selects high at any time
let both = v(xdut.sel_ptat) gt 0.5 * vdd_end and v(xdut.sel_ctat) gt 0.5 * vdd_end
if vecmax(both) > 0
  let wrong = wrong + 1
end

let worsts = vector(8)
let k = 0
foreach name worst0 worst1 worst2 worst3 worst4 worst5 worst6 worst7
  let worsts[k] = $name
  let k = k + 1
end
let output_step_pct = 100 * vecmax(worsts)
let ptat_g_step_mv = 1000 * ptat_g_worst
let ctat_g_step_mv = 1000 * ctat_g_worst
let itest_ptat_ua = i_ptat * 1e6
let itest_ctat_ua = i_ctat * 1e6
let itest_iddq_na = abs(i_iddq) * 1e9
let itest_ptat_again_ua = i_ptat_again * 1e6
let itest_after_long_frame_na = abs(i_long) * 1e9
let ptat_copy_error_pct = (i_ptat / iptat_ideal - 1) * 100
let ctat_copy_error_pct = (i_ctat / ictat_ideal - 1) * 100
if alive eq 0
  echo "the reference is dead or held before the first frame"
  let output_step_pct = 100
  let ptat_g_step_mv = 1000
  let ctat_g_step_mv = 1000
  let ptat_copy_error_pct = 100
  let ctat_copy_error_pct = 100
  let wrong = wrong + 1
end
echo "output_step_pct = $&output_step_pct"
echo "ptat_g_step_mv = $&ptat_g_step_mv"
echo "ctat_g_step_mv = $&ctat_g_step_mv"
echo "itest_ptat_ua = $&itest_ptat_ua"
echo "itest_ctat_ua = $&itest_ctat_ua"
echo "itest_iddq_na = $&itest_iddq_na"
echo "itest_ptat_again_ua = $&itest_ptat_again_ua"
echo "itest_after_long_frame_na = $&itest_after_long_frame_na"
echo "ptat_copy_error_pct = $&ptat_copy_error_pct"
echo "ctat_copy_error_pct = $&ctat_copy_error_pct"
echo "wrong_states = $&wrong"
.endc

.end
