* test_ctrl in Icarus through d_cosim, with its pad receivers and output drivers

* Compiled design
* Built by `make rtl`. The path must be absolute because ngspice runs each
* deck in its own folder, and $ROOT is replaced by the project's root.
.model test_ctrl_icarus d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/test_ctrl.vvp"] delay=300p

* Pad receivers
* One threshold at VDD/2 with no band between, because adc_bridge turns a
* level inside a band into X, and 0 to X to 1 on test_sck is two rising edges.
.model test_ctrl_receiver adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p)

* Select drivers
* An unknown select comes out at mid-supply, so the benches see it as wrong.
.model test_ctrl_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p)

atest_ctrl_receiver [test_sck test_sdi test_cs_n test_rst_n]
+ [test_sck_d test_sdi_d test_cs_n_d test_rst_n_d] test_ctrl_receiver
atest_ctrl [test_sck_d test_sdi_d test_cs_n_d test_rst_n_d]
+ [sel_ptat_d sel_ctat_d] test_ctrl_icarus
atest_ctrl_driver [sel_ptat_d sel_ctat_d] [sel_ptat sel_ctat] test_ctrl_driver

* Receiver input and wire, estimate
c_wire_test_sck test_sck vss 30f
c_wire_test_sdi test_sdi vss 30f
c_wire_test_cs_n test_cs_n vss 30f
c_wire_test_rst_n test_rst_n vss 30f
