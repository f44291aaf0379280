CTAT loop gain at the ota_ctat output
.include benches/leaves.inc
vdd vdd 0 {vdd}

* core and loops, wired as in matte_bias
xcore ea eb ec rc 0 bjt_core
xmir ptat_g ptat_c iap ibp ec ibias isense vdd core_mirror
vpa iap ea 0
vpb ibp eb 0
xctat ctat_g ctat_c rc vdd ctat_branch
xbias ibias vbn ptat_c ctat_c vdd 0 bias
xop eb ea ptat_g vbn hold_ptat hold_ptat_n hold hold_n vdd 0 ota_ptat
xst isense ptat_g ctat_g rc ec ibias hold_ctat hold_ctat_n hold_ptat hold_ptat_n hold hold_n vdd 0 startup

* the gate lines' real load: bank at code 8, test copies off (mission mode), wires
xbank ptat_g ptat_c ctat_g ctat_c 0 0 0 vdd o0 o1 o2 o3 o4 o5 o6 o7 vdd 0
+ ptat_test ctat_test 0 hold_n
+ output_bank
xmux ptat_test ctat_test 0 0 itest 0 vdd 0 test_mux
vitest itest 0 0.6
cwire_ptat_g ptat_g vdd 100f
cwire_ctat_g ctat_g vdd 100f
vo0 o0 0 0.6
vo1 o1 0 0.6
vo2 o2 0 0.6
vo3 o3 0 0.6
vo4 o4 0 0.6
vo5 o5 0 0.6
vo6 o6 0 0.6
vo7 o7 0 0.6

* Tian probe between the OTA output and the gate line
xoc rc ec drive vbn hold_ctat hold_ctat_n hold hold_n vdd 0 ota_ctat
vprobe drive ctat_g dc 0 ac 0
iprobe 0 drive dc 0 ac 0

.control
set loop_data = "loop_ctat.dat"
.endc
.include benches/loop_gain.inc
.end
