test_frames: serial test frames through test_ctrl and test_mux onto ITEST

* Frame starts
* Each state is measured from 2 us to 2.5 us after its frame starts.
.param f1=2u f2=5u f3=8u f4=11u f5=14u

.include circuits/test_ctrl_cosim.inc

* Supply ramp
vvss vss 0 0
vvdd vdd vss pwl(0 0 1u {vdd})

* Gate lines
* Each line is set as the core sets it: a cascoded 40 U branch into a stand-in
* for the pnp emitter, with an ideal integrator in place of the OTA that
* forces the branch current. The cascode lines sit 0.22 V below the gate
* lines, and 8 pF stands for the other copies on each gate line. The
* integrator is held at 0 V while the supply is too low for the branch to
* conduct, so it has no windup to recover from.
xref_ptat_mirror ref_ptat_mid ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40 mult=40
xref_ptat_cascode ref_ptat_drain ptat_c ref_ptat_mid vdd sky130_fd_pr__pfet_01v8_lvt
+ w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40
vref_ptat_emitter ref_ptat_drain vss 0.7
bref_ptat_loop vss ptat_g i=i(vref_ptat_emitter) - 5.1u*min(time/1u, 1) - 1m*min(v(ptat_g), 0)
bref_ptat_c ptat_c vss v=max(v(ptat_g) - 0.22, 0)
cline_ptat_g ptat_g vdd 8p

xref_ctat_mirror ref_ctat_mid ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40 mult=40
xref_ctat_cascode ref_ctat_drain ctat_c ref_ctat_mid vdd sky130_fd_pr__pfet_01v8_lvt
+ w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40
vref_ctat_emitter ref_ctat_drain vss 0.7
bref_ctat_loop vss ctat_g i=i(vref_ctat_emitter) - 4.9u*min(time/1u, 1) - 1m*min(v(ctat_g), 0)
bref_ctat_c ctat_c vss v=max(v(ctat_g) - 0.22, 0)
cline_ctat_g ctat_g vdd 5p

* Device under test
xmux ptat_g ptat_c ctat_g ctat_c sel_ptat sel_ctat itest vdd vss test_mux

* Tester on ITEST
vitest itest vss 0.6

* Tester drivers
* The clock runs at 10 MHz with 3 ns edges, rising at 50 ns into each 100 ns
* slot. It is gated into frames while it is low, so every burst has whole
* pulses. test_sdi changes 5 ns after each falling edge.
vclock clock vss pulse(0 1 48.5n 3n 3n 47n 100n)
vclock_enable clock_enable vss pwl(0 0
+ {f1+20n} 0 {f1+21n} 1 {f1+420n} 1 {f1+421n} 0
+ {f2+20n} 0 {f2+21n} 1 {f2+420n} 1 {f2+421n} 0
+ {f3+20n} 0 {f3+21n} 1 {f3+420n} 1 {f3+421n} 0
+ {f4+20n} 0 {f4+21n} 1 {f4+420n} 1 {f4+421n} 0
+ {f5+20n} 0 {f5+21n} 1 {f5+520n} 1 {f5+521n} 0)
bsck_source sck_source vss v={vdd}*v(clock)*v(clock_enable)

* Frames 1001, 1010, 1000, 1001, then 10010
vsdi_source sdi_source vss pwl(0 0
+ {f1+10n} 0 {f1+13n} {vdd} {f1+105n} {vdd} {f1+108n} 0
+ {f1+305n} 0 {f1+308n} {vdd} {f1+430n} {vdd} {f1+433n} 0
+ {f2+10n} 0 {f2+13n} {vdd} {f2+105n} {vdd} {f2+108n} 0
+ {f2+205n} 0 {f2+208n} {vdd} {f2+305n} {vdd} {f2+308n} 0
+ {f3+10n} 0 {f3+13n} {vdd} {f3+105n} {vdd} {f3+108n} 0
+ {f4+10n} 0 {f4+13n} {vdd} {f4+105n} {vdd} {f4+108n} 0
+ {f4+305n} 0 {f4+308n} {vdd} {f4+430n} {vdd} {f4+433n} 0
+ {f5+10n} 0 {f5+13n} {vdd} {f5+105n} {vdd} {f5+108n} 0
+ {f5+305n} 0 {f5+308n} {vdd} {f5+405n} {vdd} {f5+408n} 0)

vcs_n_source cs_n_source vss pwl(0 0 1u {vdd}
+ {f1+10n} {vdd} {f1+13n} 0 {f1+430n} 0 {f1+433n} {vdd}
+ {f2+10n} {vdd} {f2+13n} 0 {f2+430n} 0 {f2+433n} {vdd}
+ {f3+10n} {vdd} {f3+13n} 0 {f3+430n} 0 {f3+433n} {vdd}
+ {f4+10n} {vdd} {f4+13n} 0 {f4+430n} 0 {f4+433n} {vdd}
+ {f5+10n} {vdd} {f5+13n} 0 {f5+530n} 0 {f5+533n} {vdd})

vrst_n_source rst_n_source vss pwl(0 0 1.5u 0 1.503u {vdd})

* Source resistance, and pad with ESD, estimate
rsck sck_source test_sck 1k
rsdi sdi_source test_sdi 1k
rcs_n cs_n_source test_cs_n 1k
rrst_n rst_n_source test_rst_n 1k
cpad_sck test_sck vss 1p
cpad_sdi test_sdi vss 1p
cpad_cs_n test_cs_n vss 1p
cpad_rst_n test_rst_n vss 1p

.control
save i(vitest) v(sel_ptat) v(sel_ctat) v(ptat_g) v(ctat_g) v(vdd)
tran 1n 16.5u

* ITEST in each state
meas tran i_ptat avg i(vitest) from=4u to=4.5u
meas tran i_ctat avg i(vitest) from=7u to=7.5u
meas tran i_iddq avg i(vitest) from=10u to=10.5u
meas tran i_ptat_again avg i(vitest) from=13u to=13.5u
meas tran i_long avg i(vitest) from=16u to=16.5u

* Selects in each state
meas tran p1 avg v(sel_ptat) from=4u to=4.5u
meas tran c1 avg v(sel_ctat) from=4u to=4.5u
meas tran p2 avg v(sel_ptat) from=7u to=7.5u
meas tran c2 avg v(sel_ctat) from=7u to=7.5u
meas tran p3 avg v(sel_ptat) from=10u to=10.5u
meas tran c3 avg v(sel_ctat) from=10u to=10.5u
meas tran p4 avg v(sel_ptat) from=13u to=13.5u
meas tran c4 avg v(sel_ctat) from=13u to=13.5u
meas tran p5 avg v(sel_ptat) from=16u to=16.5u
meas tran c5 avg v(sel_ctat) from=16u to=16.5u

* Gate line drops, to show the emulated core is where it should be
meas tran vdd_end find v(vdd) at=4u
meas tran ptat_g_at find v(ptat_g) at=4u
meas tran ctat_g_at find v(ctat_g) at=7u

* Wrong states
* A select counts as high above 90% and low below 10% of VDD, so a select
* left at mid-supply by an unknown is wrong either way. A copy counts as on
* within 20% of its current and off under 10 nA.
let high = 0.9 * vdd_end
let low = 0.1 * vdd_end
let wrong = 0
if (p1 < high) or (c1 > low) or (abs(i_ptat - 5.1e-6) > 1.02e-6)
  let wrong = wrong + 1
end
if (p2 > low) or (c2 < high) or (abs(i_ctat - 4.9e-6) > 0.98e-6)
  let wrong = wrong + 1
end
if (p3 > low) or (c3 > low) or (abs(i_iddq) > 10e-9)
  let wrong = wrong + 1
end
if (p4 < high) or (c4 > low) or (abs(i_ptat_again - 5.1e-6) > 1.02e-6)
  let wrong = wrong + 1
end
if (p5 > low) or (c5 > low) or (abs(i_long) > 10e-9)
  let wrong = wrong + 1
end

* Both selects high at any time
let both = v(sel_ptat) gt 0.5 * vdd_end and v(sel_ctat) gt 0.5 * vdd_end
if vecmax(both) > 0
  let wrong = wrong + 1
end

let itest_ptat_ua = i_ptat * 1e6
let itest_ctat_ua = i_ctat * 1e6
let itest_iddq_na = abs(i_iddq) * 1e9
let itest_ptat_again_ua = i_ptat_again * 1e6
let itest_after_long_frame_na = abs(i_long) * 1e9
let ptat_copy_error_pct = (i_ptat / 5.1e-6 - 1) * 100
let ctat_copy_error_pct = (i_ctat / 4.9e-6 - 1) * 100
let ptat_g_drop_v = vdd_end - ptat_g_at
let ctat_g_drop_v = vdd_end - ctat_g_at
echo "itest_ptat_ua = $&itest_ptat_ua"
echo "itest_ctat_ua = $&itest_ctat_ua"
echo "itest_iddq_na = $&itest_iddq_na"
echo "itest_ptat_again_ua = $&itest_ptat_again_ua"
echo "itest_after_long_frame_na = $&itest_after_long_frame_na"
echo "ptat_copy_error_pct = $&ptat_copy_error_pct"
echo "ctat_copy_error_pct = $&ctat_copy_error_pct"
echo "ptat_g_drop_v = $&ptat_g_drop_v"
echo "ctat_g_drop_v = $&ctat_g_drop_v"
echo "wrong_states = $&wrong"
.endc

.end
