* ITEST multiplexer: transmission gates from the test copies to ITEST, and their dump switches
.subckt test_mux ptat_test ctat_test sel_ptat sel_ctat itest vdd vss

* PTAT transmission gate to ITEST
* At 5 uA and ITEST = 0.6 V the NMOS carries the current. L = 0.5 costs a
* drop of 25 to 55 mV, which the copy's cascode absorbs, and keeps the off
* leakage into ITEST at 125 C near 1 pA.
xptat_tg_n ptat_test ptat_en itest vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_tg_p ptat_test ptat_en_n itest vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT dump switch
* The copy in output_bank conducts at every select, and this switch takes its
* current to vss while it is not selected. Its gate is the first inverter's
* output, so on a select it opens one gate delay before the transmission
* gate closes, and the copy's drain floats only for that delay. On a release
* both conduct for a moment, which draws a little current from the ITEST pad.
xptat_dump ptat_test ptat_en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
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
xctat_dump ctat_test ctat_en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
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
