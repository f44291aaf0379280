* PTAT loop amplifier: two-stage Miller OTA driving ptat_g
* Fingers are nfet_01v8 w=1 l=4 at about 0.128 uA off vbn (tail, sink) and
* pfet_01v8 w=1 l=4 (load, second stage).
.subckt ota_ptat inp inn out vbn hold hold_n boost boost_n vdd vss

* input pair
* 20/20 lvt, 400 um2 each: under 0.4 mV of VT sigma a device, and weak
* inversion so the tail keeps 0.12 V at a 0.54 V common mode at 125 C
xm1 x inp tl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 d inn tl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load with source degeneration
* 16 fingers a side. The 157 um stripes drop about 0.08 V at 27 C, which divides
* the load's share of the offset by 1 + gm R (near 2.6). In weak inversion that
* drop and the VSG step of the density ratio are both PTAT, so the second
* stage stays balanced over the corners.
xm3 d d sd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xm4 x d sx vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xr3 vdd sd vss sky130_fd_pr__res_high_po_0p35 l=157
xr4 vdd sx vss sky130_fd_pr__res_high_po_0p35 l=157

* load bypass while boosted
* A 28 um stripe across each load resistor keeps the boosted drop near 0.08 V.
xbs3 sbd boost_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs4 sbx boost_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb3 sbd sd vss sky130_fd_pr__res_high_po_0p35 l=28
xrb4 sbx sx vss sky130_fd_pr__res_high_po_0p35 l=28

* tail, 8 fingers, about 1 uA
xm5 tl vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8

* boosted tail, 16 more fingers
* While the bank is held, the tail runs at three times its current, so the PTAT
* loop settles from the replica about three times faster. It keeps 61 degrees
* at tt and ss_cold, measured with boost tied on.
xm5b tb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xm5s tl boost tb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
* 32 fingers, four times the load's finger density against 32 sink fingers,
* which is the balanced point of the degenerated load
xm6 out x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xm7 out vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32

* start-up hold
* While held, x is tied to a replica of the second stage at a quarter of its
* size, so the output sinks as much as it sources when the hold ends. Tied to
* d, x sat 0.15 V above the output stage's balance at 125 C, and at release
* the sink threw I_P from 69% to 117% of its final value. The replica stays on
* after release (about 1 uA), so that xb sits at x and the open hold switches
* have no voltage across them.
xhn x hold xb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp x hold_n xb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb6 xb xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xmb7 xb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8

* Miller capacitor with nulling resistor
* 45 x 45 um MIM (about 4 pF) puts the PTAT loop's crossover near 100 kHz
* against the 9 pF on ptat_g. The 18 um stripe cancels the right-half-plane zero.
xrz x z vss sky130_fd_pr__res_high_po_0p35 l=18
xcc z out sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* wire estimates
cwx x vss 10f
cwo out vss 20f
.ends ota_ptat
