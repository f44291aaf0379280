Settling of the outputs after RANGE changes, both ways
* The part starts in the 10 uA range. RANGE rises at 60 us and falls at
* 110 us, each with a 10 ns edge through the pad. Each figure is the last time
* step at which any output is outside 3% of its value at the end of that
* range, counted from the edge. The spike and return of each change are taken
* from range_change.dat by `python3 -m tools.measure range_change`.
vdd vdd 0 pwl(0 0 10u {vdd})
vtrim3 drive_trim3 0 pwl(0 0 10u {vdd})
vtrim2 drive_trim2 0 0
vtrim1 drive_trim1 0 0
vtrim0 drive_trim0 0 0
vrst drive_rst 0 0
vsck drive_sck 0 0
vsdi drive_sdi 0 0
vcs drive_cs 0 pwl(0 0 10u {vdd})
vrange drive_range 0 pwl(0 0 60u 0 60.01u {vdd} 110u {vdd} 110.01u 0)
vitest itest 0 0.6
.include benches/harness.inc
.save v(vdd) v(temperature) i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7) i(vdd) i(vitest) v(xdut.rc) v(xdut.ec) v(xdut.hold) @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 0.05u 160u
set wr_singlescale
wrdata range_change.dat i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7)
echo "edge_to_small_us = 60"
echo "edge_to_large_us = 110"
* 10 uA range just before the first edge
meas tran first_out0 find i(vprobe0) at=59u
meas tran first_out1 find i(vprobe1) at=59u
meas tran first_out2 find i(vprobe2) at=59u
meas tran first_out3 find i(vprobe3) at=59u
meas tran first_out4 find i(vprobe4) at=59u
meas tran first_out5 find i(vprobe5) at=59u
meas tran first_out6 find i(vprobe6) at=59u
meas tran first_out7 find i(vprobe7) at=59u
* each range 10 us before its end, to check that it has settled
meas tran small_early_out0 find i(vprobe0) at=99u
meas tran small_early_out1 find i(vprobe1) at=99u
meas tran small_early_out2 find i(vprobe2) at=99u
meas tran small_early_out3 find i(vprobe3) at=99u
meas tran small_early_out4 find i(vprobe4) at=99u
meas tran small_early_out5 find i(vprobe5) at=99u
meas tran small_early_out6 find i(vprobe6) at=99u
meas tran small_early_out7 find i(vprobe7) at=99u
meas tran large_early_out0 find i(vprobe0) at=149u
meas tran large_early_out1 find i(vprobe1) at=149u
meas tran large_early_out2 find i(vprobe2) at=149u
meas tran large_early_out3 find i(vprobe3) at=149u
meas tran large_early_out4 find i(vprobe4) at=149u
meas tran large_early_out5 find i(vprobe5) at=149u
meas tran large_early_out6 find i(vprobe6) at=149u
meas tran large_early_out7 find i(vprobe7) at=149u
* 1 uA range at the end of its 50 us
meas tran small_out0 find i(vprobe0) at=109u
meas tran small_out1 find i(vprobe1) at=109u
meas tran small_out2 find i(vprobe2) at=109u
meas tran small_out3 find i(vprobe3) at=109u
meas tran small_out4 find i(vprobe4) at=109u
meas tran small_out5 find i(vprobe5) at=109u
meas tran small_out6 find i(vprobe6) at=109u
meas tran small_out7 find i(vprobe7) at=109u
meas tran small_ictat find @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id] at=109u
meas tran small_rc find v(xdut.rc) at=109u
meas tran small_ec find v(xdut.ec) at=109u
meas tran small_kick find v(xdut.hold) at=109u
meas tran small_temp find v(temperature) at=109u
meas tran small_vdd find v(vdd) at=109u
* 10 uA range at the end of the run
meas tran large_out0 find i(vprobe0) at=159u
meas tran large_out1 find i(vprobe1) at=159u
meas tran large_out2 find i(vprobe2) at=159u
meas tran large_out3 find i(vprobe3) at=159u
meas tran large_out4 find i(vprobe4) at=159u
meas tran large_out5 find i(vprobe5) at=159u
meas tran large_out6 find i(vprobe6) at=159u
meas tran large_out7 find i(vprobe7) at=159u
meas tran large_ictat find @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id] at=159u
meas tran large_rc find v(xdut.rc) at=159u
meas tran large_ec find v(xdut.ec) at=159u
meas tran large_kick find v(xdut.hold) at=159u
meas tran large_temp find v(temperature) at=159u
meas tran large_vdd find v(vdd) at=159u
let small_early_outs = vector(8)
let large_early_outs = vector(8)
let small_outs = vector(8)
let large_outs = vector(8)
let k = 0
while k lt 8
  let small_early_outs[k] = small_early_out$&k
  let large_early_outs[k] = large_early_out$&k
  let small_outs[k] = small_out$&k
  let large_outs[k] = large_out$&k
  let k = k + 1
end
* outputs the trim can still bring to 1 uA, at code 8
let small_alive = (vecmin(small_outs) gt 0.842e-6) and (vecmax(small_outs) lt 1.27e-6)
* I_C share of the code-8 output in the 10 uA range, from the weighting, -40 to 125 C
let small_share = 0.486 - 1.466e-3*(small_temp - 27) + 3.9e-7*(small_temp - 27)^2
let small_icnom = small_share*10*mean(small_outs)
let small_alive = small_alive and (small_ictat gt 0.8*small_icnom) and (small_ictat lt 1.2*small_icnom)
let small_alive = small_alive and (abs(small_rc - small_ec) lt 0.02) and (small_kick lt small_vdd/2)
* outputs the trim can still bring to 10 uA, at code 8
let large_alive = (vecmin(large_outs) gt 8.42e-6) and (vecmax(large_outs) lt 12.7e-6)
* I_C share of the code-8 output from the weighting, -40 to 125 C
let large_share = 0.486 - 1.466e-3*(large_temp - 27) + 3.9e-7*(large_temp - 27)^2
let large_icnom = large_share*mean(large_outs)
let large_alive = large_alive and (large_ictat gt 0.8*large_icnom) and (large_ictat lt 1.2*large_icnom)
let large_alive = large_alive and (abs(large_rc - large_ec) lt 0.02) and (large_kick lt large_vdd/2)
* each end value settled, within 0.3% over its last 10 us
let settled = vecmax(abs(small_outs - small_early_outs)/small_outs) lt 0.003
let settled = settled and (vecmax(abs(large_outs - large_early_outs)/large_outs) lt 0.003)
* settling after each edge, from the last step outside 3%
let to_small = 0
let to_large = 0
let k = 0
while k lt 8
  let small_window = (time gt 60u) and (time lt 110u)
  let outside = small_window and (abs(i(vprobe$&k) - small_outs[k]) gt 0.03*small_outs[k])
  let last_outside = vecmax(outside*time) - 60u
  if last_outside gt to_small
    let to_small = last_outside
  end
  let large_window = time gt 110u
  let outside = large_window and (abs(i(vprobe$&k) - large_outs[k]) gt 0.03*large_outs[k])
  let last_outside = vecmax(outside*time) - 110u
  if last_outside gt to_large
    let to_large = last_outside
  end
  let k = k + 1
end
let to_small_us = to_small*1e6
let to_large_us = to_large*1e6
let settle_us = to_small_us
if to_large_us gt settle_us
  let settle_us = to_large_us
end
let small_ua = 1e6*mean(small_outs)
let large_ua = 1e6*mean(large_outs)
let ratio = mean(large_outs)/mean(small_outs)
let live = small_alive and large_alive and settled
echo "live = $&live"
if live eq 0
  echo "dead or unsettled in one of the ranges"
  let settle_us = 1000
end
echo "iout_small_ua = $&small_ua"
echo "iout_large_ua = $&large_ua"
echo "ratio = $&ratio"
echo "to_small_us = $&to_small_us"
echo "to_large_us = $&to_large_us"
echo "settle_us = $&settle_us"
.endc
.end
