Trim steps, all 16 codes on the running circuit
* Each code is held 6 us after the circuit has settled at code 8. The PTAT and
* CTAT sum copies are read from their cascodes' drain currents, so a segment
* missing on one side shows even where the output alone would hide it.
vdd vdd 0 pwl(0 0 10u {vdd})
vtrim0 drive_trim0 0 pwl(0u {0*vdd} 10u {0*vdd} 30u {0*vdd} 30u {0*vdd} 36u {0*vdd} 36u {1*vdd} 42u {1*vdd} 42u {0*vdd} 48u {0*vdd} 48u {1*vdd} 54u {1*vdd} 54u {0*vdd} 60u {0*vdd} 60u {1*vdd} 66u {1*vdd} 66u {0*vdd} 72u {0*vdd} 72u {1*vdd} 78u {1*vdd} 78u {0*vdd} 84u {0*vdd} 84u {1*vdd} 90u {1*vdd} 90u {0*vdd} 96u {0*vdd} 96u {1*vdd} 102u {1*vdd} 102u {0*vdd} 108u {0*vdd} 108u {1*vdd} 114u {1*vdd} 114u {0*vdd} 120u {0*vdd} 120u {1*vdd} 126u {1*vdd})
vtrim1 drive_trim1 0 pwl(0u {0*vdd} 10u {0*vdd} 30u {0*vdd} 30u {0*vdd} 36u {0*vdd} 36u {0*vdd} 42u {0*vdd} 42u {1*vdd} 48u {1*vdd} 48u {1*vdd} 54u {1*vdd} 54u {0*vdd} 60u {0*vdd} 60u {0*vdd} 66u {0*vdd} 66u {1*vdd} 72u {1*vdd} 72u {1*vdd} 78u {1*vdd} 78u {0*vdd} 84u {0*vdd} 84u {0*vdd} 90u {0*vdd} 90u {1*vdd} 96u {1*vdd} 96u {1*vdd} 102u {1*vdd} 102u {0*vdd} 108u {0*vdd} 108u {0*vdd} 114u {0*vdd} 114u {1*vdd} 120u {1*vdd} 120u {1*vdd} 126u {1*vdd})
vtrim2 drive_trim2 0 pwl(0u {0*vdd} 10u {0*vdd} 30u {0*vdd} 30u {0*vdd} 36u {0*vdd} 36u {0*vdd} 42u {0*vdd} 42u {0*vdd} 48u {0*vdd} 48u {0*vdd} 54u {0*vdd} 54u {1*vdd} 60u {1*vdd} 60u {1*vdd} 66u {1*vdd} 66u {1*vdd} 72u {1*vdd} 72u {1*vdd} 78u {1*vdd} 78u {0*vdd} 84u {0*vdd} 84u {0*vdd} 90u {0*vdd} 90u {0*vdd} 96u {0*vdd} 96u {0*vdd} 102u {0*vdd} 102u {1*vdd} 108u {1*vdd} 108u {1*vdd} 114u {1*vdd} 114u {1*vdd} 120u {1*vdd} 120u {1*vdd} 126u {1*vdd})
vtrim3 drive_trim3 0 pwl(0u {0*vdd} 10u {1*vdd} 30u {1*vdd} 30u {0*vdd} 36u {0*vdd} 36u {0*vdd} 42u {0*vdd} 42u {0*vdd} 48u {0*vdd} 48u {0*vdd} 54u {0*vdd} 54u {0*vdd} 60u {0*vdd} 60u {0*vdd} 66u {0*vdd} 66u {0*vdd} 72u {0*vdd} 72u {0*vdd} 78u {0*vdd} 78u {1*vdd} 84u {1*vdd} 84u {1*vdd} 90u {1*vdd} 90u {1*vdd} 96u {1*vdd} 96u {1*vdd} 102u {1*vdd} 102u {1*vdd} 108u {1*vdd} 108u {1*vdd} 114u {1*vdd} 114u {1*vdd} 120u {1*vdd} 120u {1*vdd} 126u {1*vdd})
vrst drive_rst 0 0
vsck drive_sck 0 0
vsdi drive_sdi 0 0
vcs drive_cs 0 pwl(0 0 10u {vdd})
vrange drive_range 0 0
vitest itest 0 0.6
.include benches/harness.inc
.save v(vdd) i(vprobe0) @m.xdut.xbank.xptat_fixed_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xptat_segment1_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xptat_segment2_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xptat_segment4_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xptat_segment8_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xctat_fixed_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xctat_segment1_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xctat_segment2_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xctat_segment4_cascode.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbank.xctat_segment8_cascode.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 0.1u 126u
let ptat_sum = abs(@m.xdut.xbank.xptat_fixed_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xptat_segment1_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xptat_segment2_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xptat_segment4_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xptat_segment8_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
let ctat_sum = abs(@m.xdut.xbank.xctat_fixed_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xctat_segment1_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xctat_segment2_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xctat_segment4_cascode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbank.xctat_segment8_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
* readings, the later half of 1.5 us that ends 0.25 us before the next code
* Each copy and the output must agree between the two halves of that window
* within 0.02%, a 25th of the row, or the circuit was still moving.
let ptat_codes = vector(16)
let ctat_codes = vector(16)
let out_codes = vector(16)
let moving = 0
let k = 0
while k lt 16
  let t1 = 34.25e-6 + 6e-6*k
  let t2 = t1 + 0.75e-6
  let t3 = t2 + 0.75e-6
  meas tran early_ptat avg ptat_sum from=$&t1 to=$&t2
  meas tran early_ctat avg ctat_sum from=$&t1 to=$&t2
  meas tran early_out avg i(vprobe0) from=$&t1 to=$&t2
  meas tran late_ptat avg ptat_sum from=$&t2 to=$&t3
  meas tran late_ctat avg ctat_sum from=$&t2 to=$&t3
  meas tran late_out avg i(vprobe0) from=$&t2 to=$&t3
  let ptat_codes[k] = late_ptat
  let ctat_codes[k] = late_ctat
  let out_codes[k] = late_out
  let change = abs(late_ptat/early_ptat - 1)
  if abs(late_ctat/early_ctat - 1) gt change
    let change = abs(late_ctat/early_ctat - 1)
  end
  if abs(late_out/early_out - 1) gt change
    let change = abs(late_out/early_out - 1)
  end
  if change gt 2e-4
    let moving = 1
    echo "code $&k still moving by $&change"
  end
  let k = k + 1
end
* worst step error of either sum copy or the output, against (32 + code)/40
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
* outputs the trim can still bring to 10 uA, at code 8
let alive = (out_codes[8] gt 8.42e-6) and (out_codes[8] lt 12.7e-6)
if (alive eq 0) or (moving eq 1)
  let worst = 100
end
echo "step_err_pct = $&worst"
.endc
.end
