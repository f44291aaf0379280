test_frames: test mode entry, serial frames onto ITEST, and test mode exit

* Timing
* The whole reference runs at code 8 in mission mode and has settled by
* 40 us, when TEST_RST_N rises. The frames start 20 us later, so that the
* entry's settling is seen whole. Each state is read from 8 to 11 us after its
* frame starts, as the tester reads it, and TEST_RST_N falls 12 us after the
* last frame.
.param entry=40u wait=20u
.param f1={entry+wait} f2={f1+12u} f3={f2+12u} f4={f3+12u} f5={f4+12u}
.param exit={f5+12u} stop={exit+40u}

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
* pulses. The data changes 5 ns after each falling edge, and so does
* TEST_RST_N.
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

vrst drive_rst 0 pwl(0 0 {entry+5n} 0 {entry+8n} {vdd} {exit+5n} {vdd} {exit+8n} 0)

.save v(vdd) v(temperature) i(vdd) i(vitest) v(xdut.sel_ptat) v(xdut.sel_ctat)
+ i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7)
+ v(xdut.ptat_g) v(xdut.ctat_g) v(xdut.ptat_c) v(xdut.ctat_c) v(xdut.rc) v(xdut.ec) v(xdut.hold)
+ @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id]

.control
* The same times as the .param line above
let entry = 40u
let f1 = 60u
let exit = f1 + 60u
let stop = exit + 40u
tran 0.1u $&stop

* States in test mode
* Frame k starts at f1 + 12 us (k - 1) and is read 8 to 11 us into it.
let k = 0
foreach name i_ptat i_ctat i_iddq i_ptat_again i_long
  let from = f1 + 12u*k + 8u
  let to = from + 3u
  meas tran $name avg i(vitest) from=$&from to=$&to
  meas tran sel_ptat_$name avg v(xdut.sel_ptat) from=$&from to=$&to
  meas tran sel_ctat_$name avg v(xdut.sel_ctat) from=$&from to=$&to
  let k = k + 1
end

* Settled states
* Mission mode before the entry, test mode before the first frame and before
* the exit, and mission mode at the end of the run
let from = entry - 4u
meas tran vdd_end find v(vdd) at=$&from
meas tran base_temp find v(temperature) at=$&from
meas tran base_ictat avg @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id] from=$&from to=$&entry
meas tran base_rc avg v(xdut.rc) from=$&from to=$&entry
meas tran base_ec avg v(xdut.ec) from=$&from to=$&entry
meas tran base_hold avg v(xdut.hold) from=$&from to=$&entry
meas tran i_mission avg i(vitest) from=$&from to=$&entry
meas tran supply_mission avg i(vdd) from=$&from to=$&entry
let from = f1 - 4u
meas tran test_ptat_g avg v(xdut.ptat_g) from=$&from to=$&f1
meas tran test_ctat_g avg v(xdut.ctat_g) from=$&from to=$&f1
meas tran supply_test avg i(vdd) from=$&from to=$&f1
let from = stop - 4u
meas tran i_end avg i(vitest) from=$&from to=$&stop
meas tran supply_end avg i(vdd) from=$&from to=$&stop
let bases = vector(8)
let tests = vector(8)
let tests_early = vector(8)
let lasts = vector(8)
let finals = vector(8)
let finals_early = vector(8)
let k = 0
while k lt 8
  let from = entry - 4u
  meas tran value avg i(vprobe$&k) from=$&from to=$&entry
  let bases[k] = value
  let from = f1 - 4u
  meas tran value avg i(vprobe$&k) from=$&from to=$&f1
  let tests[k] = value
  let to = from
  let from = to - 4u
  meas tran value avg i(vprobe$&k) from=$&from to=$&to
  let tests_early[k] = value
  let from = exit - 4u
  meas tran value avg i(vprobe$&k) from=$&from to=$&exit
  let lasts[k] = value
  let from = stop - 4u
  meas tran value avg i(vprobe$&k) from=$&from to=$&stop
  let finals[k] = value
  let to = from
  let from = to - 4u
  meas tran value avg i(vprobe$&k) from=$&from to=$&to
  let finals_early[k] = value
  let k = k + 1
end

* Liveness in mission mode before the entry
* outputs the trim can still bring to 10 uA, at code 8
let alive = (vecmin(bases) gt 8.42e-6) and (vecmax(bases) lt 12.7e-6)
* I_C share of the code-8 output from the weighting, -40 to 125 C
let share = 0.486 - 1.466e-3*(base_temp - 27) + 3.9e-7*(base_temp - 27)^2
let icnom = share*mean(bases)
let alive = alive and (base_ictat gt 0.8*icnom) and (base_ictat lt 1.2*icnom)
let alive = alive and (abs(base_rc - base_ec) lt 0.02) and (base_hold lt vdd_end/2)

* Test mode and mission mode each settled within 0.1% over their last 8 us
let settled = vecmax(abs(tests/tests_early - 1)) lt 1e-3
let settled = settled and (vecmax(abs(finals/finals_early - 1)) lt 1e-3)

* Entry, exit and select steps
* Each output against its settled value before the edge for the peak, and
* against its settled value after it for the settling, the last time step
* outside 0.1%. Selects are judged from the first frame to the exit.
let entry_peak = 0
let entry_settle = 0
let exit_peak = 0
let exit_settle = 0
let select_step = 0
let k = 0
while k lt 8
  let current = i(vprobe$&k)
  let window = (time gt entry) and (time lt f1)
  let peak = vecmax(window*abs(current/bases[k] - 1))
  if peak gt entry_peak
    let entry_peak = peak
  end
  let outside = window and (abs(current/tests[k] - 1) gt 1e-3)
  let last_outside = vecmax(outside*time) - entry
  if last_outside gt entry_settle
    let entry_settle = last_outside
  end
  let window = (time gt f1) and (time lt exit)
  let peak = vecmax(window*abs(current/tests[k] - 1))
  if peak gt select_step
    let select_step = peak
  end
  let window = time gt exit
  let peak = vecmax(window*abs(current/lasts[k] - 1))
  if peak gt exit_peak
    let exit_peak = peak
  end
  let outside = window and (abs(current/finals[k] - 1) gt 1e-3)
  let last_outside = vecmax(outside*time) - exit
  if last_outside gt exit_settle
    let exit_settle = last_outside
  end
  let k = k + 1
end
let window = (time gt f1) and (time lt exit)
let ptat_g_step = vecmax(window*abs(v(xdut.ptat_g) - test_ptat_g))
let ctat_g_step = vecmax(window*abs(v(xdut.ctat_g) - test_ctat_g))

* Wrong states
* A select counts as high above 90% and low below 10% of VDD, so a select
* left at mid-supply by an unknown is wrong either way. A copy counts as on
* within 20% of its share of the settled output and off under 10 nA.
let ictat_ideal = icnom
let iptat_ideal = mean(bases) - icnom
let high = 0.9 * vdd_end
let low = 0.1 * vdd_end
let wrong = 0
if (sel_ptat_i_ptat < high) or (sel_ctat_i_ptat > low) or (abs(i_ptat/iptat_ideal - 1) > 0.2)
  let wrong = wrong + 1
end
if (sel_ptat_i_ctat > low) or (sel_ctat_i_ctat < high) or (abs(i_ctat/ictat_ideal - 1) > 0.2)
  let wrong = wrong + 1
end
if (sel_ptat_i_iddq > low) or (sel_ctat_i_iddq > low) or (abs(i_iddq) > 10e-9)
  let wrong = wrong + 1
end
if (sel_ptat_i_ptat_again < high) or (sel_ctat_i_ptat_again > low) or (abs(i_ptat_again/iptat_ideal - 1) > 0.2)
  let wrong = wrong + 1
end
if (sel_ptat_i_long > low) or (sel_ctat_i_long > low) or (abs(i_long) > 10e-9)
  let wrong = wrong + 1
end
if (abs(i_mission) > 10e-9) or (abs(i_end) > 10e-9)
  let wrong = wrong + 1
end

* Both selects high at any time
let both = v(xdut.sel_ptat) gt 0.5 * vdd_end and v(xdut.sel_ctat) gt 0.5 * vdd_end
if vecmax(both) > 0
  let wrong = wrong + 1
end

let entry_peak_pct = 100 * entry_peak
let entry_settle_us = 1e6 * entry_settle
let exit_peak_pct = 100 * exit_peak
let exit_settle_us = 1e6 * exit_settle
let test_mode_shift_pct = 100 * vecmax(abs(tests/bases - 1))
let output_step_pct = 100 * select_step
let ptat_g_step_mv = 1000 * ptat_g_step
let ctat_g_step_mv = 1000 * ctat_g_step
let copies_supply_ua = 1e6 * (supply_mission - supply_test)
let mission_supply_change_ua = 1e6 * abs(supply_end - supply_mission)
let itest_ptat_ua = i_ptat * 1e6
let itest_ctat_ua = i_ctat * 1e6
let itest_iddq_na = abs(i_iddq) * 1e9
let itest_ptat_again_ua = i_ptat_again * 1e6
let itest_after_long_frame_na = abs(i_long) * 1e9
let itest_mission_na = abs(i_mission) * 1e9
let ptat_copy_error_pct = (i_ptat / iptat_ideal - 1) * 100
let ctat_copy_error_pct = (i_ctat / ictat_ideal - 1) * 100
if (alive eq 0) or (settled eq 0)
  echo "the reference is dead or held before the entry, or a mode has not settled"
  let entry_peak_pct = 100
  let entry_settle_us = 1000
  let exit_peak_pct = 100
  let exit_settle_us = 1000
  let output_step_pct = 100
  let ptat_g_step_mv = 1000
  let ctat_g_step_mv = 1000
  let ptat_copy_error_pct = 100
  let ctat_copy_error_pct = 100
  let wrong = wrong + 1
end
echo "entry_peak_pct = $&entry_peak_pct"
echo "entry_settle_us = $&entry_settle_us"
echo "exit_peak_pct = $&exit_peak_pct"
echo "exit_settle_us = $&exit_settle_us"
echo "test_mode_shift_pct = $&test_mode_shift_pct"
echo "output_step_pct = $&output_step_pct"
echo "ptat_g_step_mv = $&ptat_g_step_mv"
echo "ctat_g_step_mv = $&ctat_g_step_mv"
echo "copies_supply_ua = $&copies_supply_ua"
echo "mission_supply_change_ua = $&mission_supply_change_ua"
echo "itest_mission_na = $&itest_mission_na"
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
