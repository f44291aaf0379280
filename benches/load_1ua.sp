Load regulation in the 1 uA range, outputs from 0.3 V to VDD - 0.5 V after start-up
* The outputs are held by one source instead of their diode loads. It starts at
* 0.3 V, and moves slowly to VDD - 0.5 V once the reference has settled.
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
vhold hold 0 pwl(0 0.3 50u 0.3 130u {vdd-0.5} 160u {vdd-0.5})
.include benches/harness.inc
.include benches/hold.inc
.save v(vdd) v(temperature) i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7) i(vdd) i(vitest) v(xdut.rc) v(xdut.ec) v(xdut.hold) @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id]
.save v(iout0)

.control
tran 0.2u 160u
wrdata load_1ua_output.dat v(iout0) i(vprobe0)
meas tran low_out0 find i(vprobe0) at=49u
meas tran low_out1 find i(vprobe1) at=49u
meas tran low_out2 find i(vprobe2) at=49u
meas tran low_out3 find i(vprobe3) at=49u
meas tran low_out4 find i(vprobe4) at=49u
meas tran low_out5 find i(vprobe5) at=49u
meas tran low_out6 find i(vprobe6) at=49u
meas tran low_out7 find i(vprobe7) at=49u
meas tran low_ictat find @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id] at=49u
meas tran low_rc find v(xdut.rc) at=49u
meas tran low_ec find v(xdut.ec) at=49u
meas tran low_kick find v(xdut.hold) at=49u
meas tran low_temp find v(temperature) at=49u
meas tran low_vdd find v(vdd) at=49u
meas tran high_out0 find i(vprobe0) at=159u
meas tran high_out1 find i(vprobe1) at=159u
meas tran high_out2 find i(vprobe2) at=159u
meas tran high_out3 find i(vprobe3) at=159u
meas tran high_out4 find i(vprobe4) at=159u
meas tran high_out5 find i(vprobe5) at=159u
meas tran high_out6 find i(vprobe6) at=159u
meas tran high_out7 find i(vprobe7) at=159u
meas tran high_ictat find @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id] at=159u
meas tran high_rc find v(xdut.rc) at=159u
meas tran high_ec find v(xdut.ec) at=159u
meas tran high_kick find v(xdut.hold) at=159u
meas tran high_temp find v(temperature) at=49u
meas tran high_vdd find v(vdd) at=159u
let low_outs = vector(8)
let k = 0
foreach name low_out0 low_out1 low_out2 low_out3 low_out4 low_out5 low_out6 low_out7
  let low_outs[k] = $name
  let k = k + 1
end
* outputs the trim can still bring to 1 uA, at code 8
let low_alive = (vecmin(low_outs) gt 0.842e-6) and (vecmax(low_outs) lt 1.27e-6)
* I_C share of the code-8 output in the 10 uA range, from the weighting, -40 to 125 C
let low_share = 0.486 - 1.466e-3*(low_temp - 27) + 3.9e-7*(low_temp - 27)^2
let low_icnom = low_share*10*mean(low_outs)
let low_alive = low_alive and (low_ictat gt 0.8*low_icnom) and (low_ictat lt 1.2*low_icnom)
let low_alive = low_alive and (abs(low_rc - low_ec) lt 0.02) and (low_kick lt low_vdd/2)
let high_outs = vector(8)
let k = 0
foreach name high_out0 high_out1 high_out2 high_out3 high_out4 high_out5 high_out6 high_out7
  let high_outs[k] = $name
  let k = k + 1
end
* outputs the trim can still bring to 1 uA, at code 8
let high_alive = (vecmin(high_outs) gt 0.842e-6) and (vecmax(high_outs) lt 1.27e-6)
* I_C share of the code-8 output in the 10 uA range, from the weighting, -40 to 125 C
let high_share = 0.486 - 1.466e-3*(high_temp - 27) + 3.9e-7*(high_temp - 27)^2
let high_icnom = high_share*10*mean(high_outs)
let high_alive = high_alive and (high_ictat gt 0.8*high_icnom) and (high_ictat lt 1.2*high_icnom)
let high_alive = high_alive and (abs(high_rc - high_ec) lt 0.02) and (high_kick lt high_vdd/2)
let change = 100*vecmax(abs(high_outs - low_outs)/low_outs)
if (low_alive eq 0) or (high_alive eq 0)
  echo "dead at one end of the sweep"
  let change = 100
end
echo "iout_low_ua = $&low_out0"
echo "change_pct = $&change"
.endc
.end
