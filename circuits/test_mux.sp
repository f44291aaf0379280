* ITEST multiplexer: transmission gates from the test copies to ITEST, and their dump switches
.subckt test_mux ptat_test ctat_test sel_ptat sel_ctat itest test_rst_n vdd vss

* Test mode driver
* TEST_RST_N is an analog-domain pin here, as TRIM0..3 and RANGE are, so it
* gets the same inverter and buffer. Every channel is 0.5 um long, which cuts
* their leakage at 125 C.
* Inverter nfet: the narrowest device, since it drives only the buffer
xtest_invert_n test_low test_rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Inverter pfet: twice the nfet's width, for a threshold near mid-supply
xtest_invert_p test_low test_rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Buffer nfet and pfet: the same pair, since it drives only the two dump
* enables' gates, about 10 fF, and the edge may take nanoseconds
xtest_buffer_n test_high test_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtest_buffer_p test_high test_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PTAT transmission gate to ITEST
* At 5 uA and ITEST = 0.6 V the NMOS carries the current. L = 0.5 costs a
* drop of 25 to 55 mV, which the copy's cascode absorbs, and keeps the off
* leakage into ITEST at 125 C near 1 pA.
xptat_tg_n ptat_test ptat_en itest vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_tg_p ptat_test ptat_en_n itest vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT dump switch
* While the copy is not selected in test mode, the dump takes its current to
* vss. The dump and the gate's pfet share ptat_en_n, so on a select the pfet
* turns on as the dump turns off and the copy's drain always has a path, and
* the nfet joins a gate delay later. On a release both conduct for a moment,
* which draws a little current from the ITEST pad.
* In mission mode the enable opens the dump as well. The copy then has no
* path, pulls its drain up to vdd and carries only the switches' leakage.
xptat_dump ptat_test ptat_en_n ptat_dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Dump enable: the dump's own size, so the two in series drop about 15 mV at
* 5 uA and the copy's cascode stays saturated
xptat_dump_enable ptat_dump test_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT drivers
* Two inverters with the devices of the library's inv_1, so the edges and
* leakage are those of the logic cells around them. Each drives under 20 fF.
xptat_inv1_n ptat_en_n sel_ptat vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xptat_inv1_p ptat_en_n sel_ptat vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_inv2_n ptat_en ptat_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xptat_inv2_p ptat_en ptat_en_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* CTAT transmission gate to ITEST
xctat_tg_n ctat_test ctat_en itest vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xctat_tg_p ctat_test ctat_en_n itest vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* CTAT dump switch
xctat_dump ctat_test ctat_en_n ctat_dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xctat_dump_enable ctat_dump test_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* CTAT drivers
xctat_inv1_n ctat_en_n sel_ctat vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xctat_inv1_p ctat_en_n sel_ctat vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xctat_inv2_n ctat_en ctat_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xctat_inv2_p ctat_en ctat_en_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates
* ITEST runs to its pad, and the copies' drains run in from the bank.
c_wire_itest itest vss 50f
c_wire_ptat_test ptat_test vss 20f
c_wire_ctat_test ctat_test vss 20f

.ends test_mux
