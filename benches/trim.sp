Trim steps, all 16 codes on the running circuit
* Each code is held 4 us after the circuit has settled at code 8. The PTAT and
* CTAT sum copies are read from their cascodes' drain currents, so a segment
* missing on one side shows even where the output alone would hide it.
vdd vdd 0 pwl(0 0 10u {vdd})
vtrim0 drive_trim0 0 pwl(0u {0*vdd} 10u {0*vdd} 30u {0*vdd} 30u {0*vdd} 34u {0*vdd} 34u {1*vdd} 38u {1*vdd} 38u {0*vdd} 42u {0*vdd} 42u {1*vdd} 46u {1*vdd} 46u {0*vdd} 50u {0*vdd} 50u {1*vdd} 54u {1*vdd} 54u {0*vdd} 58u {0*vdd} 58u {1*vdd} 62u {1*vdd} 62u {0*vdd} 66u {0*vdd} 66u {1*vdd} 70u {1*vdd} 70u {0*vdd} 74u {0*vdd} 74u {1*vdd} 78u {1*vdd} 78u {0*vdd} 82u {0*vdd} 82u {1*vdd} 86u {1*vdd} 86u {0*vdd} 90u {0*vdd} 90u {1*vdd})
vtrim1 drive_trim1 0 pwl(0u {0*vdd} 10u {0*vdd} 30u {0*vdd} 30u {0*vdd} 34u {0*vdd} 34u {0*vdd} 38u {0*vdd} 38u {1*vdd} 42u {1*vdd} 42u {1*vdd} 46u {1*vdd} 46u {0*vdd} 50u {0*vdd} 50u {0*vdd} 54u {0*vdd} 54u {1*vdd} 58u {1*vdd} 58u {1*vdd} 62u {1*vdd} 62u {0*vdd} 66u {0*vdd} 66u {0*vdd} 70u {0*vdd} 70u {1*vdd} 74u {1*vdd} 74u {1*vdd} 78u {1*vdd} 78u {0*vdd} 82u {0*vdd} 82u {0*vdd} 86u {0*vdd} 86u {1*vdd} 90u {1*vdd} 90u {1*vdd})
vtrim2 drive_trim2 0 pwl(0u {0*vdd} 10u {0*vdd} 30u {0*vdd} 30u {0*vdd} 34u {0*vdd} 34u {0*vdd} 38u {0*vdd} 38u {0*vdd} 42u {0*vdd} 42u {0*vdd} 46u {0*vdd} 46u {1*vdd} 50u {1*vdd} 50u {1*vdd} 54u {1*vdd} 54u {1*vdd} 58u {1*vdd} 58u {1*vdd} 62u {1*vdd} 62u {0*vdd} 66u {0*vdd} 66u {0*vdd} 70u {0*vdd} 70u {0*vdd} 74u {0*vdd} 74u {0*vdd} 78u {0*vdd} 78u {1*vdd} 82u {1*vdd} 82u {1*vdd} 86u {1*vdd} 86u {1*vdd} 90u {1*vdd} 90u {1*vdd})
vtrim3 drive_trim3 0 pwl(0u {0*vdd} 10u {1*vdd} 30u {1*vdd} 30u {0*vdd} 34u {0*vdd} 34u {0*vdd} 38u {0*vdd} 38u {0*vdd} 42u {0*vdd} 42u {0*vdd} 46u {0*vdd} 46u {0*vdd} 50u {0*vdd} 50u {0*vdd} 54u {0*vdd} 54u {0*vdd} 58u {0*vdd} 58u {0*vdd} 62u {0*vdd} 62u {1*vdd} 66u {1*vdd} 66u {1*vdd} 70u {1*vdd} 70u {1*vdd} 74u {1*vdd} 74u {1*vdd} 78u {1*vdd} 78u {1*vdd} 82u {1*vdd} 82u {1*vdd} 86u {1*vdd} 86u {1*vdd} 90u {1*vdd} 90u {1*vdd})
vrst drive_rst 0 0
vsck drive_sck 0 0
vsdi drive_sdi 0 0
vcs drive_cs 0 pwl(0 0 10u {vdd})
vitest itest 0 0.6
.include benches/harness.inc
.save v(vdd) i(vprobe0) @m.xdut.xbank.xptat_fixed_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xptat_segment1_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xptat_segment2_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xptat_segment4_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xptat_segment8_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xctat_fixed_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xctat_segment1_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xctat_segment2_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xctat_segment4_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xctat_segment8_cascode.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 0.1u 94u
let ptat_sum = abs(@m.xdut.xbank.xptat_fixed_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xptat_segment1_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xptat_segment2_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xptat_segment4_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xptat_segment8_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
let ctat_sum = abs(@m.xdut.xbank.xctat_fixed_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xctat_segment1_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xctat_segment2_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xctat_segment4_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xctat_segment8_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran ptat0 avg ptat_sum from=33u to=34u
meas tran ctat0 avg ctat_sum from=33u to=34u
meas tran out0 avg i(vprobe0) from=33u to=34u
meas tran ptat1 avg ptat_sum from=37u to=38u
meas tran ctat1 avg ctat_sum from=37u to=38u
meas tran out1 avg i(vprobe0) from=37u to=38u
meas tran ptat2 avg ptat_sum from=41u to=42u
meas tran ctat2 avg ctat_sum from=41u to=42u
meas tran out2 avg i(vprobe0) from=41u to=42u
meas tran ptat3 avg ptat_sum from=45u to=46u
meas tran ctat3 avg ctat_sum from=45u to=46u
meas tran out3 avg i(vprobe0) from=45u to=46u
meas tran ptat4 avg ptat_sum from=49u to=50u
meas tran ctat4 avg ctat_sum from=49u to=50u
meas tran out4 avg i(vprobe0) from=49u to=50u
meas tran ptat5 avg ptat_sum from=53u to=54u
meas tran ctat5 avg ctat_sum from=53u to=54u
meas tran out5 avg i(vprobe0) from=53u to=54u
meas tran ptat6 avg ptat_sum from=57u to=58u
meas tran ctat6 avg ctat_sum from=57u to=58u
meas tran out6 avg i(vprobe0) from=57u to=58u
meas tran ptat7 avg ptat_sum from=61u to=62u
meas tran ctat7 avg ctat_sum from=61u to=62u
meas tran out7 avg i(vprobe0) from=61u to=62u
meas tran ptat8 avg ptat_sum from=65u to=66u
meas tran ctat8 avg ctat_sum from=65u to=66u
meas tran out8 avg i(vprobe0) from=65u to=66u
meas tran ptat9 avg ptat_sum from=69u to=70u
meas tran ctat9 avg ctat_sum from=69u to=70u
meas tran out9 avg i(vprobe0) from=69u to=70u
meas tran ptat10 avg ptat_sum from=73u to=74u
meas tran ctat10 avg ctat_sum from=73u to=74u
meas tran out10 avg i(vprobe0) from=73u to=74u
meas tran ptat11 avg ptat_sum from=77u to=78u
meas tran ctat11 avg ctat_sum from=77u to=78u
meas tran out11 avg i(vprobe0) from=77u to=78u
meas tran ptat12 avg ptat_sum from=81u to=82u
meas tran ctat12 avg ctat_sum from=81u to=82u
meas tran out12 avg i(vprobe0) from=81u to=82u
meas tran ptat13 avg ptat_sum from=85u to=86u
meas tran ctat13 avg ctat_sum from=85u to=86u
meas tran out13 avg i(vprobe0) from=85u to=86u
meas tran ptat14 avg ptat_sum from=89u to=90u
meas tran ctat14 avg ctat_sum from=89u to=90u
meas tran out14 avg i(vprobe0) from=89u to=90u
meas tran ptat15 avg ptat_sum from=93u to=94u
meas tran ctat15 avg ctat_sum from=93u to=94u
meas tran out15 avg i(vprobe0) from=93u to=94u
* worst step error of either sum copy or the output, against (32 + code)/40
let ptat_codes = vector(16)
let ptat_codes[0] = ptat0
let ptat_codes[1] = ptat1
let ptat_codes[2] = ptat2
let ptat_codes[3] = ptat3
let ptat_codes[4] = ptat4
let ptat_codes[5] = ptat5
let ptat_codes[6] = ptat6
let ptat_codes[7] = ptat7
let ptat_codes[8] = ptat8
let ptat_codes[9] = ptat9
let ptat_codes[10] = ptat10
let ptat_codes[11] = ptat11
let ptat_codes[12] = ptat12
let ptat_codes[13] = ptat13
let ptat_codes[14] = ptat14
let ptat_codes[15] = ptat15
let ctat_codes = vector(16)
let ctat_codes[0] = ctat0
let ctat_codes[1] = ctat1
let ctat_codes[2] = ctat2
let ctat_codes[3] = ctat3
let ctat_codes[4] = ctat4
let ctat_codes[5] = ctat5
let ctat_codes[6] = ctat6
let ctat_codes[7] = ctat7
let ctat_codes[8] = ctat8
let ctat_codes[9] = ctat9
let ctat_codes[10] = ctat10
let ctat_codes[11] = ctat11
let ctat_codes[12] = ctat12
let ctat_codes[13] = ctat13
let ctat_codes[14] = ctat14
let ctat_codes[15] = ctat15
let out_codes = vector(16)
let out_codes[0] = out0
let out_codes[1] = out1
let out_codes[2] = out2
let out_codes[3] = out3
let out_codes[4] = out4
let out_codes[5] = out5
let out_codes[6] = out6
let out_codes[7] = out7
let out_codes[8] = out8
let out_codes[9] = out9
let out_codes[10] = out10
let out_codes[11] = out11
let out_codes[12] = out12
let out_codes[13] = out13
let out_codes[14] = out14
let out_codes[15] = out15
let ideal = (32 + vector(16))/40
let ptat_error = 100*abs(ptat_codes/(ideal*ptat_codes[8]) - 1)
let ctat_error = 100*abs(ctat_codes/(ideal*ctat_codes[8]) - 1)
let out_error = 100*abs(out_codes/(ideal*out_codes[8]) - 1)
let worst = vecmax(ptat_error)
if vecmax(ctat_error) gt worst
  let worst = vecmax(ctat_error)
end
if vecmax(out_error) gt worst
  let worst = vecmax(out_error)
end
let alive = (out8 gt 8e-6) and (out8 lt 12e-6)
if alive eq 0
  let worst = 100
end
echo "step_err_pct = $&worst"
.endc
.end
