* Loop gain through a Tian probe (vprobe, iprobe at node drive)
* The deck names its data file in loop_data. hold is the start-up's own bank
* hold, which the boosted deck keeps off the OTAs.
.control
* operating point
* ngspice's own op fails at fast corners (gmin and source stepping), and the
* transient op it falls back on stops before the loops settle. So every
* analysis here starts from a transient op, which powers up through the
* start-up as the chip does. It is taken at 200 and at 250 us, and the two
* states must agree.
* The supply is stepped on. With the transient op's own 10 us supply ramp,
* ngspice stopped with 'timestep too small' at some corners and at others was
* still running after 15 minutes, where the same op with a step supply, or a
* plain transient with the ramp, took about a minute.
set valid = 1
set reason = "none"
optran 0 0 0 0.1u 200u 0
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
  optran 0 0 0 0.1u 250u 0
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
  echo "operating point: transient op, supply stepped on, taken at 250 us"
  let ip_ua = i(vpa)*1e6
  let error_ptat = abs(v(eb) - v(ea))
  let error_ctat = abs(v(rc) - v(ec))
  let drift_gate_uv = 1e6*max(abs(v(ptat_g) - $early_ptat_g), abs(v(ctat_g) - $early_ctat_g))
  let drift_error_uv = 1e6*max(abs(v(eb) - v(ea) - $early_ptat), abs(v(rc) - v(ec) - $early_ctat))
  let held = max(v(hold), max(v(hold_ctat), v(hold_ptat)))/v(vdd)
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
  wrdata $loop_data db(loop) phase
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
