output bank, mismatch between the eight outputs

* Supply
vdd vdd 0 {vdd}
vbank vdd vdd_bank 0

* PTAT and CTAT gate lines
.include benches/bank_emulation.inc

* Trim code 8 through 1 kOhm
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vdd 1k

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
let i0 = 1e6*i(vsense0)
let i1 = 1e6*i(vsense1)
let i2 = 1e6*i(vsense2)
let i3 = 1e6*i(vsense3)
let i4 = 1e6*i(vsense4)
let i5 = 1e6*i(vsense5)
let i6 = 1e6*i(vsense6)
let i7 = 1e6*i(vsense7)
let mean = (i0 + i1 + i2 + i3 + i4 + i5 + i6 + i7)/8
let squares = (i0 - mean)^2 + (i1 - mean)^2 + (i2 - mean)^2 + (i3 - mean)^2
let squares = squares + (i4 - mean)^2 + (i5 - mean)^2 + (i6 - mean)^2 + (i7 - mean)^2
* divided by c4(8) = 0.965, the mean ratio of a sample deviation of eight to sigma
let spread = 100*sqrt(squares/7)/mean/0.965
let outputs = vector(8)
let outputs[0] = i0
let outputs[1] = i1
let outputs[2] = i2
let outputs[3] = i3
let outputs[4] = i4
let outputs[5] = i5
let outputs[6] = i6
let outputs[7] = i7
let lowest = vecmin(outputs)
let highest = vecmax(outputs)

* Sum to output gain
* Code 8 routes the fixed units and the 8-unit segments of both sides to sum.
let sum = abs(@m.xdut.xptat_fixed_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
let sum = sum + abs(@m.xdut.xptat_segment8_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
let sum = sum + abs(@m.xdut.xctat_fixed_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
let sum = sum + abs(@m.xdut.xctat_segment8_cascode.msky130_fd_pr__pfet_01v8_lvt[id])
let gain_error = 100*(mean/(1e6*sum) - 1)

* Liveness
* Every output inside the range the trim can still bring to 10 uA, at code 8
let alive = (lowest gt 8.42) and (highest lt 12.7)
if alive = 0
  echo "output out of range: $&lowest to $&highest uA"
  let spread = 100
  let gain_error = 100
end
echo "spread_pct = $&spread"
echo "iout_mean_ua = $&mean"
echo "sum_to_output_err_pct = $&gain_error"
.endc
.end
