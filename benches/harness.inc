* Bench harness around matte_bias
* Decks drive the pins through the nodes drive_*. Each output sources into its
* next stage, a diode-connected nfet_01v8, through a 0 V probe.

xdut vdd 0 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ trim0 trim1 trim2 trim3 test_rst_n test_sck test_sdi test_cs_n itest
+ range matte_bias
.include circuits/matte_bias.sp
.include benches/leaves.inc

* pins through a pad and wire resistance
rtrim0 drive_trim0 trim0 1k
rtrim1 drive_trim1 trim1 1k
rtrim2 drive_trim2 trim2 1k
rtrim3 drive_trim3 trim3 1k
rrst drive_rst test_rst_n 1k
rsck drive_sck test_sck 1k
rsdi drive_sdi test_sdi 1k
rcs drive_cs test_cs_n 1k
rrange drive_range range 1k

* output probes and loads
vprobe0 iout0 load0 0
vprobe1 iout1 load1 0
vprobe2 iout2 load2 0
vprobe3 iout3 load3 0
vprobe4 iout4 load4 0
vprobe5 iout5 load5 0
vprobe6 iout6 load6 0
vprobe7 iout7 load7 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 load5 load5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 load6 load6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload7 load7 load7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* simulation temperature as a node, for the liveness check
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg
