Recovery after a 1 ms supply ramp
vdd vdd 0 pwl(0 0 1m {vdd})
vtrim3 drive_trim3 0 pwl(0 0 1m {vdd})
vtrim2 drive_trim2 0 0
vtrim1 drive_trim1 0 0
vtrim0 drive_trim0 0 0
vrange drive_range 0 0
vrst drive_rst 0 0
vsck drive_sck 0 0
vsdi drive_sdi 0 0
vcs drive_cs 0 pwl(0 0 1m {vdd})
vitest itest 0 0.6
.include benches/harness.inc
.save v(vdd) v(temperature) i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7)
+ v(xdut.rc) v(xdut.ec) v(xdut.hold) @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id]

.control
* A 0.2 us step still resolves the release edges, which are 1 us apart.
tran 0.2u 1.06m
meas tran end_out0 find i(vprobe0) at=1.059m
meas tran end_out1 find i(vprobe1) at=1.059m
meas tran end_out2 find i(vprobe2) at=1.059m
meas tran end_out3 find i(vprobe3) at=1.059m
meas tran end_out4 find i(vprobe4) at=1.059m
meas tran end_out5 find i(vprobe5) at=1.059m
meas tran end_out6 find i(vprobe6) at=1.059m
meas tran end_out7 find i(vprobe7) at=1.059m
meas tran end_ictat find @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id] at=1.059m
meas tran end_rc find v(xdut.rc) at=1.059m
meas tran end_ec find v(xdut.ec) at=1.059m
meas tran end_kick find v(xdut.hold) at=1.059m
meas tran end_temp find v(temperature) at=1.059m
meas tran end_vdd find v(vdd) at=1.059m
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

* reference edge
* VDD crossing 1.62 V on the ramp, or its top at a 1.62 V corner
let t_reference = 1e-3*min(1, 1.62/end_vdd)

* recovery within 3%
* The last crossing of either edge of the band after the reference edge, for
* every output.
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
let recovery_us = max(0, settle - t_reference)*1e6

* peak against the settled value
let peak_pct = 0
let k = 0
while k lt 8
  meas tran peak_out max i(vprobe$&k) from=0 to=1.059m
  let peak_pct = max(peak_pct, 100*peak_out/end_outs[k])
  let k = k + 1
end

if end_alive eq 0
  let recovery_us = 1000
  let peak_pct = 1000
  echo "dead or unsettled at the end of the run"
end
echo "recovery_us = $&recovery_us"
echo "peak_pct = $&peak_pct"
.endc
.end
