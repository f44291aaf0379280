Start-up and settling after a 10 us supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})
vtrim3 drive_trim3 0 pwl(0 0 10u {vdd})
vtrim2 drive_trim2 0 0
vtrim1 drive_trim1 0 0
vtrim0 drive_trim0 0 0
vrst drive_rst 0 0
vsck drive_sck 0 0
vsdi drive_sdi 0 0
vcs drive_cs 0 pwl(0 0 10u {vdd})
vrange drive_range 0 0
vitest itest 0 0.6
.include benches/harness.inc
.save v(vdd) v(temperature) i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7) i(vdd) i(vitest)
+ v(xdut.rc) v(xdut.ec) v(xdut.hold) v(xdut.hold_ptat)
+ @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmirror.xma.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 0.05u 80u
wrdata startup_wave.dat v(vdd) i(vprobe0)
meas tran end_out0 find i(vprobe0) at=79u
meas tran end_out1 find i(vprobe1) at=79u
meas tran end_out2 find i(vprobe2) at=79u
meas tran end_out3 find i(vprobe3) at=79u
meas tran end_out4 find i(vprobe4) at=79u
meas tran end_out5 find i(vprobe5) at=79u
meas tran end_out6 find i(vprobe6) at=79u
meas tran end_out7 find i(vprobe7) at=79u
meas tran end_ictat find @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id] at=79u
meas tran end_iptat find @m.xdut.xmirror.xma.msky130_fd_pr__pfet_01v8_lvt[id] at=79u
meas tran end_rc find v(xdut.rc) at=79u
meas tran end_ec find v(xdut.ec) at=79u
meas tran end_kick find v(xdut.hold) at=79u
meas tran end_temp find v(temperature) at=49u
meas tran end_vdd find v(vdd) at=79u
let end_outs = vector(8)
let k = 0
foreach name end_out0 end_out1 end_out2 end_out3 end_out4 end_out5 end_out6 end_out7
  let end_outs[k] = $name
  let k = k + 1
end
* outputs the trim can still bring to 10 uA, at code 8
let end_alive = (vecmin(end_outs) gt 8.42e-6) and (vecmax(end_outs) lt 12.7e-6)
* I_C share of the code-8 output from the weighting, -40 to 125 C
let end_share = 0.486 - 1.466e-3*(end_temp - 27) + 3.9e-7*(end_temp - 27)^2
let end_icnom = end_share*mean(end_outs)
let end_alive = end_alive and (end_ictat gt 0.8*end_icnom) and (end_ictat lt 1.2*end_icnom)
let end_alive = end_alive and (abs(end_rc - end_ec) lt 0.02) and (end_kick lt end_vdd/2)

* t90
* The last time any output rises through 90% of its end value. A crossing
* that is not found keeps the 1 s set before it, which fails the row.
let t90 = 0
let k = 0
while k lt 8
  let target = 0.9*end_outs[k]
  let t_cross = 1
  meas tran t_cross when i(vprobe$&k)=$&target rise=last
  if t_cross gt t90
    let t90 = t_cross
  end
  let k = k + 1
end
let t90_us = t90*1e6

* settling within 3%
* The last crossing of either edge of the band, for every output. The lower
* edge must be crossed once (outputs start at zero), so a missing crossing
* there fails. The upper edge is crossed only on an overshoot.
let settle = 0
let k = 0
while k lt 8
  let upper = 1.03*end_outs[k]
  let lower = 0.97*end_outs[k]
  let t_upper = 0
  meas tran t_upper when i(vprobe$&k)=$&upper cross=last
  let t_lower = 1
  meas tran t_lower when i(vprobe$&k)=$&lower cross=last
  let settle = max(settle, max(t_upper, t_lower))
  let k = k + 1
end
let settle_us = settle*1e6

* peak against the settled value
let peak_pct = 0
let k = 0
while k lt 8
  meas tran peak_out max i(vprobe$&k) from=0 to=79u
  let peak_pct = max(peak_pct, 100*peak_out/end_outs[k])
  let k = k + 1
end

* state at the PTAT side's release
* The loops' hold ends when hold_ptat falls. rc - ec and the two core currents
* there show how close the CTAT loop and the replica have brought them.
let half = end_vdd/2
let t_release = 1
meas tran t_release when v(xdut.hold_ptat)=$&half fall=last
* A run that never releases keeps these zeros and fails on liveness below.
let release_rc = 0
let release_ec = 0
let release_ictat = 0
let release_iptat = 0
meas tran release_rc find v(xdut.rc) at=$&t_release
meas tran release_ec find v(xdut.ec) at=$&t_release
meas tran release_ictat find @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id] at=$&t_release
meas tran release_iptat find @m.xdut.xmirror.xma.msky130_fd_pr__pfet_01v8_lvt[id] at=$&t_release
let release_offset_mv = 1e3*(release_rc - release_ec)
let release_ictat_pct = 100*(release_ictat/end_ictat - 1)
let release_iptat_pct = 100*(release_iptat/end_iptat - 1)
let release_us = t_release*1e6

if end_alive eq 0
  let t90_us = 1000
  let settle_us = 1000
  let peak_pct = 1000
  let release_offset_mv = 1000
  let release_ictat_pct = 1000
  let release_iptat_pct = 1000
  echo "dead or unsettled at the end of the run"
end
echo "release_us = $&release_us"
echo "release_offset_mv = $&release_offset_mv"
echo "release_ictat_pct = $&release_ictat_pct"
echo "release_iptat_pct = $&release_iptat_pct"
echo "settle_us = $&settle_us"
echo "peak_pct = $&peak_pct"
echo "t90_us = $&t90_us"
.endc
.end
