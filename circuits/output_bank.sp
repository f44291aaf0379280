* matte-bias output bank
.subckt output_bank ptat_g ptat_c ctat_g ctat_c trim0 trim1 trim2 trim3
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 vdd vss
+ ptat_test ctat_test range bank_hold_n

* Trim drivers
* 0.42/0.84 by 0.5: they only switch gates, and the longer channel cuts leakage at 125 C
xtrim0_invert_n trim0_low trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim0_invert_p trim0_low trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim0_buffer_n trim0_high trim0_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim0_buffer_p trim0_high trim0_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xtrim1_invert_n trim1_low trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim1_invert_p trim1_low trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim1_buffer_n trim1_high trim1_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim1_buffer_p trim1_high trim1_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xtrim2_invert_n trim2_low trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim2_invert_p trim2_low trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim2_buffer_n trim2_high trim2_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim2_buffer_p trim2_high trim2_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xtrim3_invert_n trim3_low trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim3_invert_p trim3_low trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim3_buffer_n trim3_high trim3_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim3_buffer_p trim3_high trim3_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PTAT sum copy, 32 fixed units
* Core unit and its cascode, so the copy ratio is a count of fingers
xptat_fixed ptat_fixed_drain ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
xptat_fixed_cascode sum ptat_c ptat_fixed_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32

* PTAT segments of 1, 2, 4 and 8 units
* Each segment steers its current to sum or to vss through one of two cascodes. The pass gate
* ties the active cascode's gate to the cascode line and the pull-up ties the idle one's to vdd.
* The mirror device conducts at every code, so the core loops see the same load whatever the
* trim, and no switch sits in the copied current. The idle cascode has its gate 0.27 V above its
* source and leaks picoamps, where a segment simply switched off at its cascode leaks about
* 16 nA a unit at ff_hot (2% of the sum at code 0).
* Switches are 0.42 by 0.5: they carry no DC current
xptat_segment1 ptat_segment1_drain ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xptat_segment1_cascode sum ptat_c_segment1 ptat_segment1_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_segment1_dump vss ptat_c_dump1 ptat_segment1_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_pass1_n ptat_c_segment1 trim0_high ptat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_pass1_p ptat_c_segment1 trim0_low ptat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_off1 ptat_c_segment1 trim0_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_dump_pass1_n ptat_c_dump1 trim0_low ptat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_dump_pass1_p ptat_c_dump1 trim0_high ptat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_dump_off1 ptat_c_dump1 trim0_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xptat_segment2 ptat_segment2_drain ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xptat_segment2_cascode sum ptat_c_segment2 ptat_segment2_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xptat_segment2_dump vss ptat_c_dump2 ptat_segment2_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xptat_pass2_n ptat_c_segment2 trim1_high ptat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_pass2_p ptat_c_segment2 trim1_low ptat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_off2 ptat_c_segment2 trim1_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_dump_pass2_n ptat_c_dump2 trim1_low ptat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_dump_pass2_p ptat_c_dump2 trim1_high ptat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_dump_off2 ptat_c_dump2 trim1_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xptat_segment4 ptat_segment4_drain ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xptat_segment4_cascode sum ptat_c_segment4 ptat_segment4_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xptat_segment4_dump vss ptat_c_dump4 ptat_segment4_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xptat_pass4_n ptat_c_segment4 trim2_high ptat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_pass4_p ptat_c_segment4 trim2_low ptat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_off4 ptat_c_segment4 trim2_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_dump_pass4_n ptat_c_dump4 trim2_low ptat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_dump_pass4_p ptat_c_dump4 trim2_high ptat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_dump_off4 ptat_c_dump4 trim2_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xptat_segment8 ptat_segment8_drain ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xptat_segment8_cascode sum ptat_c_segment8 ptat_segment8_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xptat_segment8_dump vss ptat_c_dump8 ptat_segment8_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xptat_pass8_n ptat_c_segment8 trim3_high ptat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_pass8_p ptat_c_segment8 trim3_low ptat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_off8 ptat_c_segment8 trim3_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_dump_pass8_n ptat_c_dump8 trim3_low ptat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_dump_pass8_p ptat_c_dump8 trim3_high ptat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptat_dump_off8 ptat_c_dump8 trim3_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CTAT sum copy, 32 fixed units
* Core unit and its cascode, so the copy ratio is a count of fingers
xctat_fixed ctat_fixed_drain ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
xctat_fixed_cascode sum ctat_c ctat_fixed_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32

* CTAT segments of 1, 2, 4 and 8 units
xctat_segment1 ctat_segment1_drain ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xctat_segment1_cascode sum ctat_c_segment1 ctat_segment1_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctat_segment1_dump vss ctat_c_dump1 ctat_segment1_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctat_pass1_n ctat_c_segment1 trim0_high ctat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_pass1_p ctat_c_segment1 trim0_low ctat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_off1 ctat_c_segment1 trim0_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_dump_pass1_n ctat_c_dump1 trim0_low ctat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_dump_pass1_p ctat_c_dump1 trim0_high ctat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_dump_off1 ctat_c_dump1 trim0_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xctat_segment2 ctat_segment2_drain ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xctat_segment2_cascode sum ctat_c_segment2 ctat_segment2_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xctat_segment2_dump vss ctat_c_dump2 ctat_segment2_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xctat_pass2_n ctat_c_segment2 trim1_high ctat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_pass2_p ctat_c_segment2 trim1_low ctat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_off2 ctat_c_segment2 trim1_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_dump_pass2_n ctat_c_dump2 trim1_low ctat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_dump_pass2_p ctat_c_dump2 trim1_high ctat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_dump_off2 ctat_c_dump2 trim1_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xctat_segment4 ctat_segment4_drain ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xctat_segment4_cascode sum ctat_c_segment4 ctat_segment4_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xctat_segment4_dump vss ctat_c_dump4 ctat_segment4_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xctat_pass4_n ctat_c_segment4 trim2_high ctat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_pass4_p ctat_c_segment4 trim2_low ctat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_off4 ctat_c_segment4 trim2_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_dump_pass4_n ctat_c_dump4 trim2_low ctat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_dump_pass4_p ctat_c_dump4 trim2_high ctat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_dump_off4 ctat_c_dump4 trim2_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xctat_segment8 ctat_segment8_drain ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xctat_segment8_cascode sum ctat_c_segment8 ctat_segment8_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xctat_segment8_dump vss ctat_c_dump8 ctat_segment8_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xctat_pass8_n ctat_c_segment8 trim3_high ctat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_pass8_p ctat_c_segment8 trim3_low ctat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_off8 ctat_c_segment8 trim3_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_dump_pass8_n ctat_c_dump8 trim3_low ctat_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_dump_pass8_p ctat_c_dump8 trim3_high ctat_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctat_dump_off8 ctat_c_dump8 trim3_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Test copies for the tester
* 40 fingers on each line, the core branch's own device and count, so each copy reads its branch
* 1:1. They sit in the sum copies' array because the tester trims by them.
* In test mode each copy conducts at every select, into test_mux, which passes it to ITEST or
* dumps it to vss. Switched at its cascode gate on each select instead, a copy's 40 fingers left
* triode and put about 0.27 pC on ptat_g, which moved every output by 2.6 to 3.1%.
* In mission mode test_mux gives the drain no path, so the copy pulls it up to vdd and carries
* only leakage. The cascode stays on its line, because an idle cascode with its gate at vdd
* leaks about 0.5 uA a copy at ff_hot_high. Entering and leaving test mode still moves the
* copies' channel charge once, and the outputs settle within 6 us of the TEST_RST_N edge.
xptat_test ptat_test_drain ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40 mult=40
xptat_test_cascode ptat_test ptat_c ptat_test_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40
xctat_test ctat_test_drain ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40 mult=40
xctat_test_cascode ctat_test ctat_c ctat_test_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40

* Turnaround
* 160/4: W/L of 40 keeps it in weak inversion at 10 uA, and 640 um2 holds its mismatch near 0.3%
* 80/2 lvt cascodes: the same density as the line's diode, with length against DIBL
xturnaround_in turnaround_in_drain sum vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 mult=8
xturnaround_in_cascode sum turnaround_c turnaround_in_drain vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
xturnaround_out turnaround_out_drain sum vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 mult=8
xturnaround_out_cascode bank_g turnaround_c turnaround_out_drain vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8

* Turnaround cascode line
* The diode is a standard-VT nfet at three times the lvt cascodes' density, so the VT step between
* the flavours plus that density step (0.13 to 0.14 V at every corner) is the VDS left to the
* turnaround devices. Its current is an 8-unit PTAT copy, so the line needs no start-up of its own.
xturnaround_bias_copy turnaround_bias_drain ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xturnaround_bias_copy_cascode turnaround_c ptat_c turnaround_bias_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xturnaround_bias turnaround_c turnaround_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bank cascode line
* 16/4 sink: a tenth of the turnaround, about 1 uA
* The 1/6 lvt diode runs in strong inversion, so its VSG exceeds the output cascodes' by the
* 0.30 V (ss_cold) to 0.43 V (ff_hot) that each output device keeps from source to drain.
xbank_bias_sink bank_c sum vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbank_bias bank_c bank_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bank reference
* The same devices as each output, so the ratio is a count of units: one in
* the 10 uA range, ten in the 1 uA range
xbank_reference bank_reference_drain bank_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_reference_cascode bank_g bank_c bank_reference_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Bank hold
* Start-up hold of the outputs, bank_g at vdd until both loops have settled. A
* standard-VT switch, because an lvt one leaks into bank_g at 125 C.
xbank_hold bank_g bank_hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Outputs
* 40/7: the same W/L as a 20/3.5, so the same overdrive in the 0.5 V stack, and 280 um2 puts
* each device's current mismatch near 0.3% sigma. The reference's share of that reaches every
* output at once, so it goes straight into the trimmed output.
* 40/1 lvt cascodes: moderate inversion, so they need only 0.1 to 0.2 V of the 0.5 V stack
xout0 out0_drain bank_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout0_cascode iout0 bank_c out0_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout1 out1_drain bank_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout1_cascode iout1 bank_c out1_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout2 out2_drain bank_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout2_cascode iout2 bank_c out2_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout3 out3_drain bank_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout3_cascode iout3 bank_c out3_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout4 out4_drain bank_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout4_cascode iout4 bank_c out4_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout5 out5_drain bank_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout5_cascode iout5 bank_c out5_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout6 out6_drain bank_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout6_cascode iout6 bank_c out6_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout7 out7_drain bank_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout7_cascode iout7 bank_c out7_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Range driver
* The same inverter and buffer as a trim pin. It and the range units come
* after the outputs in this file, so that the outputs keep the mismatch draws
* that they had before the range was added.
xrange_invert_n range_low range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrange_invert_p range_low range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrange_buffer_n range_high range_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrange_buffer_p range_high range_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Range units
* Nine more reference units share range_g, which a pull-up holds at vdd in the
* 10 uA range and an nfet joins to bank_g in the 1 uA range. We switch them at
* their standard-VT gates, never at their lvt cascodes, which would leak about
* 16 nA a unit at ff_hot.
* Their cascodes share range_c, on bank_c in the 1 uA range and at vss in the
* 10 uA range. An off unit's cascode is then fully on and holds the unit's
* drain at bank_g. Left on bank_c it cut off and left that node floating, and
* trapezoidal integration rang on it by 0.3% on every output.
xbank_range1 bank_range1_drain range_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range1_cascode bank_g range_c bank_range1_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range2 bank_range2_drain range_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range2_cascode bank_g range_c bank_range2_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range3 bank_range3_drain range_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range3_cascode bank_g range_c bank_range3_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range4 bank_range4_drain range_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range4_cascode bank_g range_c bank_range4_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range5 bank_range5_drain range_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range5_cascode bank_g range_c bank_range5_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range6 bank_range6_drain range_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range6_cascode bank_g range_c bank_range6_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range7 bank_range7_drain range_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range7_cascode bank_g range_c bank_range7_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range8 bank_range8_drain range_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range8_cascode bank_g range_c bank_range8_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range9 bank_range9_drain range_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=7 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbank_range9_cascode bank_g range_c bank_range9_drain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Range switch
* Its resistance sits inside the reference's diode loop, in series with the
* 20 pF of range_g. At tens of kOhm that RC came near 1 us and the change to
* 1 uA rang to 2.7 times the new value, so the switch is a 10/0.5 nfet, 0.3 to
* 2 kOhm over the corners, a fifth or less of the nine units' 1/gm.
* Closed at once it lifted bank_g by 0.4 V within a few ns, and the outputs'
* channel charge left through their cascodes as a spike of six times the
* output. Its gate rises instead through a 0.42/20 pfet, at 9 to 32 V/us, so
* the switch turns on as a follower and bank_g rises no faster than its gate.
* A ptat_g finger in place of that pfet loaded the PTAT loop for nothing.
xrange_join_charge range_join range_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrange_join_reset range_join range_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrange_pass bank_g range_join range_g vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrange_off range_g range_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cascode line switch
* 0.42/16: range_c takes about 3 pF from bank_c at the change to 1 uA. Through
* a 0.42/0.5 gate it pulled bank_c, the cascode line of every output, down by
* 0.37 V within a few ns and threw the outputs up to 1.7 times their
* 10 uA value. The long switch takes about a microsecond and bank_c follows
* slowly enough. It carries no DC current, so its length costs nothing else.
xrange_cascode_pass_n range_c range_high bank_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrange_cascode_pass_p range_c range_low bank_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrange_cascode_off range_c range_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire estimates
* Gate and cascode lines across the sum copies
cwire_ptat_g ptat_g vss 60f
cwire_ptat_c ptat_c vss 60f
cwire_ctat_g ctat_g vss 60f
cwire_ctat_c ctat_c vss 60f
cwire_sum sum vss 50f
cwire_turnaround_c turnaround_c vss 30f
* Gate and cascode lines along the test copies
cwire_ptat_g_test ptat_g vss 20f
cwire_ptat_c_test ptat_c vss 20f
cwire_ctat_g_test ctat_g vss 20f
cwire_ctat_c_test ctat_c vss 20f
* Bank lines along the eight outputs
cwire_bank_g bank_g vss 100f
cwire_bank_c bank_c vss 100f
* Range lines along the nine range units, and the range switch's gate
cwire_range_g range_g vss 100f
cwire_range_c range_c vss 100f
cwire_range_join range_join vss 10f
.ends output_bank
