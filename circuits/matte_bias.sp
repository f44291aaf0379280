* matte-bias top level
.subckt matte_bias vdd vss iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ trim0 trim1 trim2 trim3 test_rst_n test_sck test_sdi test_cs_n itest
+ range

* PTAT core and its loop
xcore ea eb ec rc vss bjt_core
xmirror ptat_g ptat_c ea eb ec ibias isense vdd core_mirror
xota_ptat eb ea ptat_g vbn hold_ptat hold_ptat_n hold hold_n vdd vss ota_ptat

* CTAT converter and its loop
* ota_ctat runs on a quarter of the tail and 2.4 times the Miller capacitor, so
* near a tenth of the bandwidth, because gm R2 is 3 to 4 against gm R1 of 0.2 to 0.4.
xctat ctat_g ctat_c rc vdd ctat_branch
xota_ctat rc ec ctat_g vbn hold_ctat hold_ctat_n hold hold_n vdd vss ota_ctat

* bias and start-up
xbias ibias vbn ptat_c ctat_c vdd vss bias
xstartup isense ptat_g ctat_g rc ec ibias hold_ctat hold_ctat_n hold_ptat hold_ptat_n hold hold_n
+ vdd vss startup

* output bank
xbank ptat_g ptat_c ctat_g ctat_c trim0 trim1 trim2 trim3
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 vdd vss
+ ptat_test ctat_test range hold_n
+ output_bank

* test path
xmux ptat_test ctat_test sel_ptat sel_ctat itest test_rst_n vdd vss test_mux
.include circuits/test_ctrl_cosim.inc

* gate-line wire estimates across the floorplan
cwire_ptat_g ptat_g vdd 100f
cwire_ctat_g ctat_g vdd 100f
.ends matte_bias
