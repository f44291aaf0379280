* Two-stage Miller OTA for the core loops
* Fingers: tail and sink count nfet_01v8 w=1 l=4 at about 0.128 uA off vbn,
* load and cs count pfet_01v8 w=1 l=4. Keep cs near load sink/(2 tail), which
* runs each cs finger at about four times a load finger's current, and size rdl
* so that the load current drops 0.08 V across it at 27 C. In weak inversion
* that drop and the VSG step of the density ratio are both PTAT, so the second
* stage stays at its balanced point over the corners. ota_ctat takes 28 rather
* than 32, which centres its offset in the loop, where its output sits higher.
.subckt ota inp inn out vbn hold hold_n vdd vss tail=8 sink=32 load=16 cs=32 ccw=45 ccl=45 rzl=18 rdl=157 pw=20 pl=20

* input pair, nfet_01v8_lvt
* At least 196 um2 each, under 0.4 mV of VT sigma a device, and weak inversion
* so the tail keeps 0.12 V at a 0.54 V common mode at 125 C. ota_ctat stops at
* 196 um2, because its gates load rc against R2 (400 um2 cost 11 degrees).
xm1 x inp tl vss sky130_fd_pr__nfet_01v8_lvt w={pw} l={pl} ad={0.29*pw} as={0.29*pw} pd={2*pw+0.58} ps={2*pw+0.58}
xm2 d inn tl vss sky130_fd_pr__nfet_01v8_lvt w={pw} l={pl} ad={0.29*pw} as={0.29*pw} pd={2*pw+0.58} ps={2*pw+0.58}

* mirror load with source degeneration
* The resistors divide the load's share of the offset by 1 + gm R, near 2.6.
* Their drop is what the low finger density saves in VSG, so the pair keeps
* 0.19 V at a 0.84 V common mode at ss, -40 C, as with the undegenerated load.
xm3 d d sd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={load} mult={load}
xm4 x d sx vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={load} mult={load}
xr3 vdd sd vss sky130_fd_pr__res_high_po_0p35 l={rdl}
xr4 vdd sx vss sky130_fd_pr__res_high_po_0p35 l={rdl}

* tail
xm5 tl vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={tail} mult={tail}

* second stage, the load's finger at four times its density
xm6 out x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={cs} mult={cs}

* second-stage sink
xm7 out vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={sink} mult={sink}

* start-up hold
* While the start-up holds the loops, x is shorted to d, which holds the first
* stage at its balanced point and leaves the Miller capacitor charged as in
* regulation, so the OTA takes over at release without slewing.
xhn x hold d vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp x hold_n d vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller capacitor with nulling resistor
xrz x z vss sky130_fd_pr__res_high_po_0p35 l={rzl}
xcc z out sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccl}

* wire estimates
cwx x vss 10f
cwo out vss 20f
.ends ota
