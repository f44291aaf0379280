Leakage of the idle range units into bank_g in the 10 uA range
* Only current that enters bank_g moves the outputs, since the turnaround sinks
* a fixed sum from it. So the figure is the net current into bank_g at the
* drains of the nine range cascodes and of the range switch, averaged over two
* windows that must agree. The units' own well junctions end on their drains,
* and what of it leaves does so through the cascodes, so it is counted there.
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
.save v(vdd) v(temperature) i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7)
+ v(xdut.rc) v(xdut.ec) v(xdut.hold) @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbank.xbank_range1_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xbank_range2_cascode.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbank.xbank_range3_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xbank_range4_cascode.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbank.xbank_range5_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xbank_range6_cascode.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbank.xbank_range7_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xbank_range8_cascode.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbank.xbank_range9_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xrange_pass.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbank.xbank_range1_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xbank.xbank_range2_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xdut.xbank.xbank_range3_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xbank.xbank_range4_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xdut.xbank.xbank_range5_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xbank.xbank_range6_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xdut.xbank.xbank_range7_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xbank.xbank_range8_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xdut.xbank.xbank_range9_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xbank.xrange_pass.msky130_fd_pr__nfet_01v8[ibd]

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
* outputs the trim can still bring to 10 uA, at code 8
let end_alive = (vecmin(end_outs) gt 8.42e-6) and (vecmax(end_outs) lt 12.7e-6)
* I_C share of the code-8 output from the weighting, -40 to 125 C
let end_share = 0.486 - 1.466e-3*(end_temp - 27) + 3.9e-7*(end_temp - 27)^2
let end_icnom = end_share*mean(end_outs)
let end_alive = end_alive and (end_ictat gt 0.8*end_icnom) and (end_ictat lt 1.2*end_icnom)
let end_alive = end_alive and (abs(end_rc - end_ec) lt 0.02) and (end_kick lt end_vdd/2)
* Drain terminal currents into bank_g. ngspice's id is the channel alone, out
* of a pfet's drain and into an nfet's, and ibd the drain junction's, so both
* are read. A 0 V source in series, tried by hand at ff_hot_high, agreed.
let into_cascodes = 0*time
let into_cascodes = into_cascodes + @m.xdut.xbank.xbank_range1_cascode.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xbank.xbank_range1_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd]
let into_cascodes = into_cascodes + @m.xdut.xbank.xbank_range2_cascode.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xbank.xbank_range2_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd]
let into_cascodes = into_cascodes + @m.xdut.xbank.xbank_range3_cascode.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xbank.xbank_range3_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd]
let into_cascodes = into_cascodes + @m.xdut.xbank.xbank_range4_cascode.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xbank.xbank_range4_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd]
let into_cascodes = into_cascodes + @m.xdut.xbank.xbank_range5_cascode.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xbank.xbank_range5_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd]
let into_cascodes = into_cascodes + @m.xdut.xbank.xbank_range6_cascode.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xbank.xbank_range6_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd]
let into_cascodes = into_cascodes + @m.xdut.xbank.xbank_range7_cascode.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xbank.xbank_range7_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd]
let into_cascodes = into_cascodes + @m.xdut.xbank.xbank_range8_cascode.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xbank.xbank_range8_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd]
let into_cascodes = into_cascodes + @m.xdut.xbank.xbank_range9_cascode.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xbank.xbank_range9_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd]
let into_switch = @m.xdut.xbank.xrange_pass.msky130_fd_pr__nfet_01v8[ibd] - @m.xdut.xbank.xrange_pass.msky130_fd_pr__nfet_01v8[id]
let into_bank = into_cascodes + into_switch
meas tran early_into_bank avg into_bank from=34u to=39u
meas tran late_into_bank avg into_bank from=44u to=49u
meas tran late_into_cascodes avg into_cascodes from=44u to=49u
meas tran late_into_switch avg into_switch from=44u to=49u
let early_na = 1e9*early_into_bank
let late_na = 1e9*late_into_bank
let cascodes_na = 1e9*late_into_cascodes
let switch_na = 1e9*late_into_switch
echo "cascodes_na = $&cascodes_na"
echo "switch_na = $&switch_na"
* The row reads the size of the net current, since a current out of bank_g
* moves the outputs as much the other way.
let leak_na = abs(late_na)
* settled, the two windows within 0.1 nA or 2%
let settled = abs(late_na - early_na) lt (0.1 + 0.02*abs(late_na))
if end_alive eq 0
  echo "dead at the end of the run"
  let leak_na = 1000
end
if settled eq 0
  echo "leakage still moving: $&early_na nA, then $&late_na nA"
  let leak_na = 1000
end
echo "leak_na = $&leak_na"
.endc
.end
