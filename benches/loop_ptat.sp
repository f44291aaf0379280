PTAT loop gain at the ota_ptat output
vdd vdd 0 {vdd}

* core and loops, wired as in matte_bias
xcore ea eb ec rc 0 bjt_core
xmir ptat_g ptat_c iap ibp ec ibias isense vdd core_mirror
vpa iap ea 0
vpb ibp eb 0
xctat ctat_g ctat_c rc vdd ctat_branch
xbias ibias vbn ptat_c ctat_c vdd 0 bias
xoc rc ec ctat_g vbn vdd 0 ota tail=2 sink=16 load=1 cs=16 ccw=70 ccl=70 rzl=40
xst isense ptat_g ctat_g rc ec vdd 0 startup

* the gate lines' real load: bank at code 8, test copies off, wires
xbank ptat_g ptat_c ctat_g ctat_c 0 0 0 vdd o0 o1 o2 o3 o4 o5 o6 o7 vdd 0 output_bank
xmux ptat_g ptat_c ctat_g ctat_c 0 0 itest vdd 0 test_mux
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
* A break at the OTA input would miss the second loop through ibias and the
* OTA bias, which also closes at the output.
xop eb ea drive vbn vdd 0 ota tail=8 sink=32 load=4 cs=32 ccw=45 ccl=45 rzl=18
vprobe drive ptat_g dc 0 ac 0
iprobe 0 drive dc 0 ac 0

* live state
.nodeset v(ptat_g)={vdd-0.5} v(ctat_g)={vdd-0.5} v(ptat_c)={vdd-0.9} v(ctat_c)={vdd-0.9}
.nodeset v(ea)=0.72 v(eb)=0.72 v(ec)=0.7 v(rc)=0.7 v(vbn)=0.6

.control
op
let ip_ua = i(vpa)*1e6
echo "ip_ua = $&ip_ua"
set ip = "$&ip_ua"
let error_ptat = abs(v(eb) - v(ea))
let error_ctat = abs(v(rc) - v(ec))
set regulated = "$&error_ptat"
set regulated_ctat = "$&error_ctat"
alter vprobe acmag=1
ac dec 20 1m 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1m 100meg
let v1 = ac1.v(drive)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(drive)
let i2 = ac2.i(vprobe)
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let mag = abs(loop)
let phase = cph(loop)*180/pi
meas ac ugf_hz when mag=1 fall=1
meas ac phase_ugf find phase at=ugf_hz
let lf_gain = real(loop[0])
let pm = 180 + phase_ugf
* dead core, an unregulated loop or positive feedback fails the row
if ($ip lt 2) or ($ip gt 10) or ($regulated gt 0.005) or ($regulated_ctat gt 0.005) or (lf_gain lt 0)
  let pm = -180
end
echo "lf_gain = $&lf_gain"
echo "pm_deg = $&pm"
.endc
.end
