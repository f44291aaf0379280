output bank, one output from 0.3 V to VDD - 0.5 V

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

* Output 0 held by the sweep source
* Swept in DC from 0.3 V to VDD - 0.5 V. The ideal gate-line emulation has no
* dead state, and its transient stopped on 'timestep too small' at the end of
* the supply ramp once the finger became w=0.5 l=16.
vhold iout0 0 0.3

* Other outputs into their next stages, diode-connected nfets
vsense1 iout1 load1 0
vsense2 iout2 load2 0
vsense3 iout3 load3 0
vsense4 iout4 load4 0
vsense5 iout5 load5 0
vsense6 iout6 load6 0
vsense7 iout7 load7 0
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
let top = v(vdd) - 0.5
set top = "$&top"
dc vhold 0.3 $top 0.02
meas dc iout_max max i(vhold)
meas dc iout_min min i(vhold)
meas dc iout_average avg i(vhold)
let iout_bottom = i(vhold)[0]
let iout_top = i(vhold)[length(i(vhold)) - 1]
let change = 100*(iout_max - iout_min)/iout_average
let iout_ua = 1e6*iout_average
let iout_bottom_ua = 1e6*iout_bottom
let iout_top_ua = 1e6*iout_top

* Liveness
* Every point of the sweep inside the range the trim can still bring to 10 uA
let alive = (iout_min gt 8.42u) and (iout_max lt 12.7u)
if alive = 0
  echo "output out of range, mean $&iout_ua uA"
  let change = 100
end
echo "change_pct = $&change"
echo "iout_ua = $&iout_ua"
echo "iout_ua_at_0v3 = $&iout_bottom_ua"
echo "iout_ua_at_top = $&iout_top_ua"
.endc
.end
