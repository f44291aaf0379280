output bank, PTAT and CTAT sum copies and output at every trim code

* Supply
vdd vdd 0 {vdd}
vbank vdd vdd_bank 0

* PTAT and CTAT gate lines
.include benches/bank_emulation.inc

* Trim pins through 1 kOhm
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

* The test copies' drains go straight to vss, as test_mux dumps them with nothing selected.
xdut ptat_g ptat_c ctat_g ctat_c trim0 trim1 trim2 trim3
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 vdd_bank 0
+ 0 0 0 vdd_bank
+ output_bank

* Next stages, diode-connected nfets
vsense0 iout0 load0 0
vsense1 iout1 load1 0
vsense2 iout2 load2 0
vsense3 iout3 load3 0
vsense4 iout4 load4 0
vsense5 iout5 load5 0
vsense6 iout6 load6 0
vsense7 iout7 load7 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload5 load5 load5 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload6 load6 load6 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload7 load7 load7 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* Trim codes, code 8 first as the reference
* Vectors live in one operating-point plot only, so results are carried in variables.
set ptat_worst = 0
set ctat_worst = 0
set output_worst = 0
foreach code 8 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15
  let code = $code
  let level = (floor(code/8))*$supply
  alter vtrim3 dc = $&level
  let level = (floor(code/4) - 2*floor(code/8))*$supply
  alter vtrim2 dc = $&level
  let level = (floor(code/2) - 2*floor(code/4))*$supply
  alter vtrim1 dc = $&level
  let level = (code - 2*floor(code/2))*$supply
  alter vtrim0 dc = $&level
  op

* Each side is read from the drain currents of its cascodes into sum, so dumped segments
* do not count. A missing instance voids the run.
  let ptat = abs(@m.xdut.xptat_fixed_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
  let ptat = ptat + abs(@m.xdut.xptat_segment1_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
  let ptat = ptat + abs(@m.xdut.xptat_segment2_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
  let ptat = ptat + abs(@m.xdut.xptat_segment4_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
  let ptat = 1e6*(ptat + abs(@m.xdut.xptat_segment8_cascode.msky130_fd_pr__pfet_01v8_lvt[id]))
  let ctat = abs(@m.xdut.xctat_fixed_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
  let ctat = ctat + abs(@m.xdut.xctat_segment1_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
  let ctat = ctat + abs(@m.xdut.xctat_segment2_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
  let ctat = ctat + abs(@m.xdut.xctat_segment4_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
  let ctat = 1e6*(ctat + abs(@m.xdut.xctat_segment8_cascode.msky130_fd_pr__pfet_01v8_lvt[id]))
  let delivered = i(vsense0) + i(vsense1) + i(vsense2) + i(vsense3) + i(vsense4) + i(vsense5) + i(vsense6) + i(vsense7)
  let output = 1e6*delivered/8
  let idd = 1e6*(i(vbank) - delivered)
  if $code = 8
    set ptat8 = "$&ptat"
    set ctat8 = "$&ctat"
    set output8 = "$&output"
    set idd8 = "$&idd"
  end
  if $code = 15
    set idd15 = "$&idd"
  end

  let ratio = (32 + $code)/40
  let error = abs(100*(ptat/(ratio*$ptat8) - 1))
  if error gt $ptat_worst
    set ptat_worst = "$&error"
  end
  let error = abs(100*(ctat/(ratio*$ctat8) - 1))
  if error gt $ctat_worst
    set ctat_worst = "$&error"
  end
  let error = abs(100*(output/(ratio*$output8) - 1))
  if error gt $output_worst
    set output_worst = "$&error"
  end
  echo "ptat_ua_code$code = $&ptat"
  echo "ctat_ua_code$code = $&ctat"
  echo "iout_ua_code$code = $&output"
end

* Liveness at code 8
* Both copies within 20% of the emulated core currents and the output within 20% of 10 uA.
let alive = (abs($ptat8/5.1 - 1) lt 0.2) and (abs($ctat8/4.9 - 1) lt 0.2) and (abs($output8/10 - 1) lt 0.2)
if alive = 0
  echo "bank dead at code 8: ptat $ptat8 uA, ctat $ctat8 uA, output $output8 uA"
  set ptat_worst = 100
  set ctat_worst = 100
  set output_worst = 100
end
let trim_step = $ptat_worst
if $ctat_worst gt $ptat_worst
  let trim_step = $ctat_worst
end

let ptat_copy = 100*($ptat8/5.1 - 1)
let ctat_copy = 100*($ctat8/4.9 - 1)
let output_gain = 100*($output8/($ptat8 + $ctat8) - 1)
echo "ptat_step_err_pct = $ptat_worst"
echo "ctat_step_err_pct = $ctat_worst"
echo "trim_step_err_pct = $&trim_step"
echo "output_step_err_pct = $output_worst"
echo "ptat_copy_err_pct = $&ptat_copy"
echo "ctat_copy_err_pct = $&ctat_copy"
echo "output_gain_err_pct = $&output_gain"
echo "bank_idd_ua_code8 = $idd8"
echo "bank_idd_ua_code15 = $idd15"
.endc
.end
