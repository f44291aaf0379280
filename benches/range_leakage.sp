Leakage of the idle range units into the bank's gate line
* In the 10 uA range the nine range units sit with their gates at VDD and their
* cascodes fully on, so whatever their mirror devices and drain junctions leak
* reaches bank_g and lowers every output. bank_g carries the whole 10 uA sum in
* both ranges, so 10 nA is 0.1% of either range.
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
.save v(vdd) v(temperature) i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7) v(xdut.rc) v(xdut.ec) v(xdut.hold) @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbank.xbank_range1_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xbank_range1_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xbank.xbank_range2_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xbank_range2_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xbank.xbank_range3_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xbank_range3_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xbank.xbank_range4_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xbank_range4_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xbank.xbank_range5_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xbank_range5_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xbank.xbank_range6_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xbank_range6_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xbank.xbank_range7_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xbank_range7_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xbank.xbank_range8_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xbank_range8_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xbank.xbank_range9_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xbank_range9_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xdut.xbank.xrange_pass_n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbank.xrange_pass_p.msky130_fd_pr__pfet_01v8[id]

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

* idle units and the open gate switches, averaged over the last 9 us
let leakage = 0
meas tran unit1_channel avg @m.xdut.xbank.xbank_range1_cascode.msky130_fd_pr__pfet_01v8_lvt[id] from=40u to=49u
meas tran unit1_junction avg @m.xdut.xbank.xbank_range1_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] from=40u to=49u
let leakage = leakage + abs(unit1_channel) + abs(unit1_junction)
meas tran unit2_channel avg @m.xdut.xbank.xbank_range2_cascode.msky130_fd_pr__pfet_01v8_lvt[id] from=40u to=49u
meas tran unit2_junction avg @m.xdut.xbank.xbank_range2_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] from=40u to=49u
let leakage = leakage + abs(unit2_channel) + abs(unit2_junction)
meas tran unit3_channel avg @m.xdut.xbank.xbank_range3_cascode.msky130_fd_pr__pfet_01v8_lvt[id] from=40u to=49u
meas tran unit3_junction avg @m.xdut.xbank.xbank_range3_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] from=40u to=49u
let leakage = leakage + abs(unit3_channel) + abs(unit3_junction)
meas tran unit4_channel avg @m.xdut.xbank.xbank_range4_cascode.msky130_fd_pr__pfet_01v8_lvt[id] from=40u to=49u
meas tran unit4_junction avg @m.xdut.xbank.xbank_range4_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] from=40u to=49u
let leakage = leakage + abs(unit4_channel) + abs(unit4_junction)
meas tran unit5_channel avg @m.xdut.xbank.xbank_range5_cascode.msky130_fd_pr__pfet_01v8_lvt[id] from=40u to=49u
meas tran unit5_junction avg @m.xdut.xbank.xbank_range5_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] from=40u to=49u
let leakage = leakage + abs(unit5_channel) + abs(unit5_junction)
meas tran unit6_channel avg @m.xdut.xbank.xbank_range6_cascode.msky130_fd_pr__pfet_01v8_lvt[id] from=40u to=49u
meas tran unit6_junction avg @m.xdut.xbank.xbank_range6_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] from=40u to=49u
let leakage = leakage + abs(unit6_channel) + abs(unit6_junction)
meas tran unit7_channel avg @m.xdut.xbank.xbank_range7_cascode.msky130_fd_pr__pfet_01v8_lvt[id] from=40u to=49u
meas tran unit7_junction avg @m.xdut.xbank.xbank_range7_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] from=40u to=49u
let leakage = leakage + abs(unit7_channel) + abs(unit7_junction)
meas tran unit8_channel avg @m.xdut.xbank.xbank_range8_cascode.msky130_fd_pr__pfet_01v8_lvt[id] from=40u to=49u
meas tran unit8_junction avg @m.xdut.xbank.xbank_range8_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] from=40u to=49u
let leakage = leakage + abs(unit8_channel) + abs(unit8_junction)
meas tran unit9_channel avg @m.xdut.xbank.xbank_range9_cascode.msky130_fd_pr__pfet_01v8_lvt[id] from=40u to=49u
meas tran unit9_junction avg @m.xdut.xbank.xbank_range9_cascode.msky130_fd_pr__pfet_01v8_lvt[ibd] from=40u to=49u
let leakage = leakage + abs(unit9_channel) + abs(unit9_junction)
meas tran pass_n avg @m.xdut.xbank.xrange_pass_n.msky130_fd_pr__nfet_01v8[id] from=40u to=49u
meas tran pass_p avg @m.xdut.xbank.xrange_pass_p.msky130_fd_pr__pfet_01v8[id] from=40u to=49u
let leakage_na = 1e9*(leakage + abs(pass_n) + abs(pass_p))
if end_alive eq 0
  echo "dead at the end of the run"
  let leakage_na = 1000
end
echo "leakage_na = $&leakage_na"
.endc
.end
