* Two-stage Miller OTA for the core loops
* Fingers: tail and sink count nfet_01v8 w=1 l=4 at about 0.128 uA off vbn,
* load and cs count pfet_01v8 w=1 l=4. Keep cs/load = 2 sink/tail, so the second
* stage sits at its balanced point and adds no systematic offset.
.subckt ota inp inn out vbn vdd vss tail=8 sink=32 load=4 cs=32 ccw=45 ccl=45 rzl=18

* input pair, nfet_01v8_lvt
* 100 um2 each for under 0.6 mV sigma, and weak inversion so the tail
* keeps 0.12 V at a 0.54 V common mode at 125 C
xm1 x inp tl vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 d inn tl vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load, long for matching
xm3 d d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={load} mult={load}
xm4 x d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={load} mult={load}

* tail
xm5 tl vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={tail} mult={tail}

* second stage, same finger and density as the load
xm6 out x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={cs} mult={cs}

* second-stage sink
xm7 out vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={sink} mult={sink}

* Miller capacitor with nulling resistor
xrz x z vss sky130_fd_pr__res_high_po_0p35 l={rzl}
xcc z out sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccl}

* wire estimates
cwx x vss 10f
cwo out vss 20f
.ends ota
