* Block runs for the chip model, wired as in matte_bias with ideal loop amplifiers
* tools.model puts the corner's header and netlist in front of this body, and
* one of the three analyses of model_blocks_*.inc after it. The three run at
* once, each in its own ngspice.
vsupply vdd 0 {vdd}

* core, its mirror, the converter and the bias lines
xcore ea eb ec rc 0 bjt_core
xmir ptat_g ptat_c ia ib ec ibias isense vdd core_mirror
vpa ia ea 0
vpb ib eb 0
xctat ctat_g ctat_c ir2 vdd ctat_branch
vpr ir2 rc 0
xbias ibias vbn ptat_c ctat_c vdd 0 bias
vsense isense 0 0.6

* Ideal loop amplifiers
* They stand in for ota_ptat and ota_ctat only here, so that the figures are
* the blocks' own, free of the amplifiers' offset. The output swings between
* the rails like the OTA's. An unbounded source also solves with the gate
* line at hundreds of volts, and a gain of 1e5 leaves a few uV between the
* inputs.
bptat ptat_g 0 v = {vdd/2} * (1 + tanh(1e5 * (v(eb) - v(ea))))
bctat ctat_g 0 v = {vdd/2} * (1 + tanh(1e5 * (v(rc) - v(ec))))

* bank at code 8 and the test copies, in test mode
xbank ptat_g ptat_c ctat_g ctat_c 0 0 0 vdd iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ vdd 0
+ ptat_test ctat_test 0 vdd
+ output_bank
* A second bank in the 1 uA range on the same lines. The ideal loops hold the
* gate lines whatever the banks draw, so neither bank moves the other. Its
* test copies run into vss.
xbank_1ua ptat_g ptat_c ctat_g ctat_c 0 0 0 vdd small0 small1 small2 small3 small4 small5
+ small6 small7 vdd 0
+ 0 0 vdd vdd
+ output_bank
xmux ptat_test ctat_test sel_ptat sel_ctat itest vdd vdd 0 test_mux
vsel_ptat sel_ptat 0 {vdd}
vsel_ctat sel_ctat 0 0
vitest itest 0 0.6

* Loads
* Outputs 0 to 6 into the harness's diode-connected nfets, output 7 held by a
* source for the output-voltage sweep. The 1 uA bank's outputs all go into
* diodes, as in the harness.
vprobe0 iout0 load0 0
vprobe1 iout1 load1 0
vprobe2 iout2 load2 0
vprobe3 iout3 load3 0
vprobe4 iout4 load4 0
vprobe5 iout5 load5 0
vprobe6 iout6 load6 0
vprobe7 iout7 force7 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 load5 load5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 load6 load6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vforce7 force7 0 0.6
vsmall_probe0 small0 small_load0 0
vsmall_probe1 small1 small_load1 0
vsmall_probe2 small2 small_load2 0
vsmall_probe3 small3 small_load3 0
vsmall_probe4 small4 small_load4 0
vsmall_probe5 small5 small_load5 0
vsmall_probe6 small6 small_load6 0
vsmall_probe7 small7 small_load7 0
xsmall_load0 small_load0 small_load0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmall_load1 small_load1 small_load1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmall_load2 small_load2 small_load2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmall_load3 small_load3 small_load3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmall_load4 small_load4 small_load4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmall_load5 small_load5 small_load5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmall_load6 small_load6 small_load6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmall_load7 small_load7 small_load7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one unit stripe alone, for the fitter
xstripe stripe 0 0 sky130_fd_pr__res_high_po_1p41 l=21.5
istripe 0 stripe 1u
