* CTAT loop amplifier: two-stage Miller OTA driving ctat_g
* Fingers are nfet_01v8 w=1 l=4 at about 0.128 uA off vbn (tail, sink) and
* pfet_01v8 w=1 l=4 (load, second stage).
.subckt ota_ctat inp inn out vbn hold hold_n boost boost_n vdd vss

* input pair
* 14/14 lvt, 196 um2 each. Its gates load rc against R2, and a 400 um2 pair
* cost the CTAT loop 11 degrees, so the pair stops here.
xm1 x inp tl vss sky130_fd_pr__nfet_01v8_lvt w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm2 d inn tl vss sky130_fd_pr__nfet_01v8_lvt w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58

* mirror load with source degeneration
* 8 fingers a side at a quarter of the tail of ota_ptat. The 627 um stripes drop
* the same 0.08 V at 27 C at this current.
xm3 d d sd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xm4 x d sx vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xr3 vdd sd vss sky130_fd_pr__res_high_po_0p35 l=627
xr4 vdd sx vss sky130_fd_pr__res_high_po_0p35 l=627

* load bypass while boosted
* The slew pair's current through the 627 um stripes would leave d near the
* tail node, with m2 in triode and the first stage stalled off balance, so
* both stripes are shorted while boosted. The hold ties x to its own
* replica, so the load's level does not matter at release.
xbs3 sd boost_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs4 sx boost_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 2 fingers, about 0.25 uA
* A quarter of ota_ptat's tail, because gm R2 is 3 to 4 against gm R1 of 0.2 to
* 0.4, so the CTAT loop needs the lower bandwidth.
xm5 tl vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* slew pair while boosted
* Until the bank release, boost switches on a second lvt pair with a 1 uA tail
* on each side and a 430 um stripe (about 400 kOhm) between its sources. It
* adds up to 2 uA of slew current into x and d, eight times the tail, but only
* about 2 uS of gm. A tail simply run at six times its current left 38 degrees
* at tt. The switches sit in the drains of the tails, so vbn sees no charge
* when boost ends.
xm1a x inp sa1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a d inn sa2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra sa1 sa2 vss sky130_fd_pr__res_high_po_0p35 l=430
xm5a ta1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xm5as sa1 boost ta1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5c ta2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xm5cs sa2 boost ta2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
* 28 fingers against 16 sink fingers rather than the balanced 32, which centres
* the offset in the loop, where this output sits higher than ota_ptat's
xm6 out x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28 mult=28
xm7 out vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16

* boosted second stage
* The slew pair can pull more current through the Miller capacitor than the
* 16 sink fingers take from ctat_g, and x then runs past the output device's
* threshold (ss_cold, -40 C, where ctat_g must fall). A second 28/16 stage
* switched in with the slew pair doubles the sink. Both of its halves switch
* together, so their currents cancel when boost ends.
xm6b out x s6b vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28 mult=28
xm6s s6b boost_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7b d7b vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xm7s out boost d7b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up hold
* While held, x is tied to a full-size replica of the second stage, so the
* output sinks as much as it sources at release and the loop starts from rest.
* Tied to d instead, x settled at only 0.05 V/us against the Miller capacitor
* and let the sink pull ctat_g the wrong way at 125 C. The replica stays on
* after release (about 2 uA), so xb sits at x and the open hold switches have
* no voltage across them. Left to float up, xb leaked into x and moved rc - ec
* by 25 uV over 50 us at ss_hot_low.
xhn x hold xb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp x hold_n xb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb6 xb xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28 mult=28
xmb7 xb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16

* Miller capacitor with nulling resistor
* 70 x 70 um MIM (about 10 pF), 2.4 times ota_ptat's, for about a tenth of its
* bandwidth. The 45 and 15 um stripes in series cancel the right-half-plane zero.
xrz x zb vss sky130_fd_pr__res_high_po_0p35 l=45
xrzb zb z vss sky130_fd_pr__res_high_po_0p35 l=15
xcc z out sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* nulling resistor while boosted
* The gate shorts the last 15 um while boosted. The doubled second stage
* halves 1/gm6, and with the whole 60 um the zero fell below the crossover and
* left 40 degrees at -40 C with fast pfets and high resistors. x sits at 0.5 to
* 0.9 V, so the nfet carries the gate (0.8 to 3.8 kOhm against the
* stripe's 14 kOhm).
xrzn zb boost z vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrzp zb boost_n z vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwx x vss 10f
cwo out vss 20f
.ends ota_ctat
