PTAT loop gain at the ota_ptat output
.include benches/leaves.inc
vdd vdd 0 {vdd}

* core and loops, wired as in matte_bias
xcore ea eb ec rc 0 bjt_core
xmir ptat_g ptat_c iap ibp ec ibias isense vdd core_mirror
vpa iap ea 0
vpb ibp eb 0
xctat ctat_g ctat_c rc vdd ctat_branch
xbias ibias vbn ptat_c ctat_c vdd 0 bias
xoc rc ec ctat_g vbn hold_ctat hold_ctat_n hold hold_n vdd 0 ota_ctat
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
* A break at the OTA input would miss the second loop through ibias and the
* OTA bias, which also closes at the output.
xop eb ea drive vbn hold_ptat hold_ptat_n hold hold_n vdd 0 ota_ptat
vprobe drive ptat_g dc 0 ac 0
iprobe 0 drive dc 0 ac 0

.control
* operating point
* ngspice's own op fails at fast corners (gmin and source stepping), and the
* transient op it falls back on stops before the loops settle. So every
* analysis here starts from a transient op with a 10 us supply ramp, which
* powers up through the start-up as the chip does. It is taken at 200 and at
* 250 us, and the two states must agree.
set valid = 1
set reason = "none"
optran 0 0 0 0.1u 200u 10u
op
if $sim_status = 0
  let early = v(ptat_g)
  set early_ptat_g = "$&early"
  let early = v(ctat_g)
  set early_ctat_g = "$&early"
  let early = v(eb) - v(ea)
  set early_ptat = "$&early"
  let early = v(rc) - v(ec)
  set early_ctat = "$&early"
  optran 0 0 0 0.1u 250u 10u
  op
  if $sim_status ne 0
    set valid = 0
    set reason = "the transient op to 250 us did not finish"
  end
else
  set valid = 0
  set reason = "the transient op to 200 us did not finish"
end

* live, settled and regulated
if $valid = 1
  echo "operating point: transient op, 10 us supply ramp, taken at 250 us"
  let ip_ua = i(vpa)*1e6
  let error_ptat = abs(v(eb) - v(ea))
  let error_ctat = abs(v(rc) - v(ec))
  let drift_gate_uv = 1e6*max(abs(v(ptat_g) - $early_ptat_g), abs(v(ctat_g) - $early_ctat_g))
  let drift_error_uv = 1e6*max(abs(v(eb) - v(ea) - $early_ptat), abs(v(rc) - v(ec) - $early_ctat))
  let held = v(hold)/v(vdd)
  echo "ip_ua = $&ip_ua"
  echo "drift_gate_uv = $&drift_gate_uv"
  echo "drift_error_uv = $&drift_error_uv"
  if (drift_gate_uv gt 100) or (drift_error_uv gt 10)
    set valid = 0
    set reason = "the state still moves between 200 and 250 us"
  end
  if (error_ptat gt 0.005) or (error_ctat gt 0.005)
    set valid = 0
    set reason = "a loop is not regulated within 5 mV"
  end
  if (ip_ua lt 2) or (ip_ua gt 10)
    set valid = 0
    set reason = "the core current is outside 2 to 10 uA"
  end
  if held gt 0.5
    set valid = 0
    set reason = "the start-up still holds the loops"
  end
end

* loop gain
if $valid = 1
  alter vprobe acmag=1
  ac dec 20 1m 100meg
  set voltage_plot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1m 100meg
  set current_plot = $curplot
  let v1 = {$voltage_plot}.v(drive)
  let i1 = {$voltage_plot}.i(vprobe)
  let v2 = {$current_plot}.v(drive)
  let i2 = {$current_plot}.i(vprobe)
  let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let mag = abs(loop)
  let phase = cph(loop)*180/pi
  wrdata loop_ptat.dat db(loop) phase
  meas ac ugf_hz when mag=1 fall=1
  meas ac phase_ugf find phase at=ugf_hz
  let lf_gain = real(loop[0])
  let pm = 180 + phase_ugf
  echo "lf_gain = $&lf_gain"
  if lf_gain lt 0
    set valid = 0
    set reason = "the low-frequency loop gain is positive feedback"
  end
end
if $valid = 0
  let pm = -180
  echo "no valid loop gain: $reason"
end
echo "pm_deg = $&pm"
.endc
.end
