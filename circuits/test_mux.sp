* ITEST multiplexer: gated 1:1 copies of the PTAT and CTAT branches
.subckt test_mux ptat_g ptat_c ctat_g ctat_c sel_ptat sel_ctat itest vdd vss

* PTAT copy
* 40 U on ptat_g, the core branch's own device and count, so the copy is 1:1.
* The copy is switched at its cascode gate, not at ptat_g. The 40 U gates then
* stay on ptat_g in either state, so selecting the copy neither glitches the
* core loop nor changes the pole at ptat_g that the loop was compensated for.
xptat_mirror ptat_mid ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40 mult=40
xptat_cascode ptat_out ptat_cg ptat_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40

* PTAT cascode gate switch
* A full transmission gate because ptat_c runs from about 0.7 V (ss, cold)
* to 1.5 V (ff, hot), beyond what either device passes alone. Long channels
* keep the leakage low. The pull-up holds the cascode off with VSG = 0.
xptat_cg_n ptat_c ptat_en ptat_cg vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_cg_p ptat_c ptat_en_n ptat_cg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_pullup ptat_cg ptat_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PTAT transmission gate to ITEST
* At 5 uA and ITEST = 0.6 V the NMOS carries the current. L = 0.5 costs a
* drop of 25 to 55 mV, which the cascode absorbs, and keeps the off leakage
* into ITEST at 125 C near 1 pA.
xptat_tg_n ptat_out ptat_en itest vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_tg_p ptat_out ptat_en_n itest vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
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

* CTAT copy
xctat_mirror ctat_mid ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40 mult=40
xctat_cascode ctat_out ctat_cg ctat_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40

* CTAT cascode gate switch
xctat_cg_n ctat_c ctat_en ctat_cg vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xctat_cg_p ctat_c ctat_en_n ctat_cg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xctat_pullup ctat_cg ctat_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CTAT transmission gate to ITEST
xctat_tg_n ctat_out ctat_en itest vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xctat_tg_p ctat_out ctat_en_n itest vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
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
* ITEST runs to its pad. The gate and cascode lines run in from the core.
c_wire_itest itest vss 50f
c_wire_ptat_g ptat_g vss 20f
c_wire_ctat_g ctat_g vss 20f
c_wire_ptat_c ptat_c vss 20f
c_wire_ctat_c ctat_c vss 20f

.ends test_mux
