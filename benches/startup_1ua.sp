Start-up in the 1 uA range, settling within 3% after a 10 us supply ramp
* RANGE follows the supply up, as a pin tied high does. The settling time is
* counted from the start of the ramp to the end of a run long enough to settle.
vdd vdd 0 pwl(0 0 10u {vdd})
vtrim3 drive_trim3 0 pwl(0 0 10u {vdd})
vtrim2 drive_trim2 0 0
vtrim1 drive_trim1 0 0
vtrim0 drive_trim0 0 0
vrst drive_rst 0 0
vsck drive_sck 0 0
vsdi drive_sdi 0 0
vcs drive_cs 0 pwl(0 0 10u {vdd})
vrange drive_range 0 pwl(0 0 10u {vdd})
vitest itest 0 0.6
.include benches/harness.inc
.save v(vdd) v(temperature) i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7) i(vdd) i(vitest) v(xdut.rc) v(xdut.ec) v(xdut.hold) @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 0.05u 80u
meas tran end_out0 find i(vprobe0) at=79u
meas tran end_out1 find i(vprobe1) at=79u
meas tran end_out2 find i(vprobe2) at=79u
meas tran end_out3 find i(vprobe3) at=79u
meas tran end_out4 find i(vprobe4) at=79u
meas tran end_out5 find i(vprobe5) at=79u
meas tran end_out6 find i(vprobe6) at=79u
meas tran end_out7 find i(vprobe7) at=79u
meas tran end_ictat find @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id] at=79u
meas tran end_rc find v(xdut.rc) at=79u
meas tran end_ec find v(xdut.ec) at=79u
meas tran end_kick find v(xdut.hold) at=79u
meas tran end_temp find v(temperature) at=79u
meas tran end_vdd find v(vdd) at=79u
let end_outs = vector(8)
let k = 0
foreach name end_out0 end_out1 end_out2 end_out3 end_out4 end_out5 end_out6 end_out7
  let end_outs[k] = $name
  let k = k + 1
end
* outputs the trim can still bring to 1 uA, at code 8
let end_alive = (vecmin(end_outs) gt 0.842e-6) and (vecmax(end_outs) lt 1.27e-6)
* I_C share of the code-8 output in the 10 uA range, from the weighting, -40 to 125 C
let end_share = 0.486 - 1.466e-3*(end_temp - 27) + 3.9e-7*(end_temp - 27)^2
let end_icnom = end_share*10*mean(end_outs)
let end_alive = end_alive and (end_ictat gt 0.8*end_icnom) and (end_ictat lt 1.2*end_icnom)
let end_alive = end_alive and (abs(end_rc - end_ec) lt 0.02) and (end_kick lt end_vdd/2)
* settled, every output within 0.3% over the last 10 us
let k = 0
while k lt 8
  meas tran early_out find i(vprobe$&k) at=69u
  if abs(early_out - end_outs[k]) gt 0.003*end_outs[k]
    let end_alive = 0
  end
  let k = k + 1
end
* settling, the last time step at which any output is outside 3% of its end value
let settle = 0
let k = 0
while k lt 8
  let outside = abs(i(vprobe$&k) - end_outs[k]) gt 0.03*end_outs[k]
  let last_outside = vecmax(outside*time)
  if last_outside gt settle
    let settle = last_outside
  end
  let k = k + 1
end
let settle_us = settle*1e6
* peak output during start-up, against its settled value
let peak_pct = 0
let k = 0
while k lt 8
  meas tran peak_out max i(vprobe$&k) from=0 to=79u
  let ratio = 100*peak_out/end_outs[k]
  if ratio gt peak_pct
    let peak_pct = ratio
  end
  let k = k + 1
end
let iout_ua = 1e6*mean(end_outs)
if end_alive eq 0
  echo "dead or unsettled at the end of the run"
  let settle_us = 1000
  let peak_pct = 1000
end
echo "iout_ua = $&iout_ua"
echo "peak_pct = $&peak_pct"
echo "settle_us = $&settle_us"
.endc
.end
