Supply current at idle in the 1 uA range, less the delivered outputs
* TEST_RST_N is low, as in mission mode, so the test copies carry nothing and
* ITEST, held at 0.6 V, only the open switches' leakage.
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
tran 0.2u 50u
meas tran end_out0 find i(vprobe0) at=49u
meas tran end_out1 find i(vprobe1) at=49u
meas tran end_out2 find i(vprobe2) at=49u
meas tran end_out3 find i(vprobe3) at=49u
meas tran end_out4 find i(vprobe4) at=49u
meas tran end_out5 find i(vprobe5) at=49u
meas tran end_out6 find i(vprobe6) at=49u
meas tran end_out7 find i(vprobe7) at=49u
meas tran end_ictat find @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id] at=49u
meas tran end_rc find v(xdut.rc) at=49u
meas tran end_ec find v(xdut.ec) at=49u
meas tran end_kick find v(xdut.hold) at=49u
meas tran end_temp find v(temperature) at=49u
meas tran end_vdd find v(vdd) at=49u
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
* i(vdd) rings by about 1 uA from step to step under trapezoidal integration,
* so we average it over the last 9 us, in two halves that must agree
meas tran supply avg i(vdd) from=40u to=49u
meas tran supply_early avg i(vdd) from=40u to=44.5u
meas tran supply_late avg i(vdd) from=44.5u to=49u
let supply_drift = abs(supply_late - supply_early)/abs(supply)
let idd_ua = 1e6*(-supply - 8*mean(end_outs))
if supply_drift gt 2e-3
  echo "supply current still moving: halves differ by $&supply_drift"
  let idd_ua = 1000
end
if end_alive eq 0
  echo "dead at the end of the run"
  let idd_ua = 1000
end
echo "idd_ua = $&idd_ua"
.endc
.end
