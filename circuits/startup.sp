* Power-up start-up: replica pre-bias, then the CTAT loop, the PTAT loop and the bank released in turn
.subckt startup isense ptat_g ctat_g rc ec ibias hold_ctat hold_ctat_n hold_ptat hold_ptat_n hold hold_n vdd vss

* dead detector
* The sense copy is cascoded like the core, so k falls only once the cascode
* lines are up and the core itself conducts. The pull-up is a string of 20 um
* lvt pfets (no bin is longer) with their gates at vss, on from VDD near 0.5 V,
* about 0.3 uA at 1.8 V. Against four times the 0.5 uA sense copy, k is high
* below roughly 15% of nominal. Only a dead core ever sets the holds again,
* so the threshold may move with the supply.
xms isense isense vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn k isense vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xmku1 ku1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmku2 ku2 vss ku1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmku3 ku3 vss ku2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmku4 k vss ku3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xki kb k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkj kb k vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bias injection until the CTAT release
* ibias alone charges the 6 pF of vbn at only 0.17 V/us, which left the
* cascode lines down for 4 us at ss, -40 C. About 2 uA more into ibias brings
* them up in 1 us. It runs until the CTAT release, not only while the core is
* dead, because after a 1 us ramp the core is up at 1.3 us with the bias lines
* still at half their level, and the loops released on them reached 274%.
xib ibias hold_ctat_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release delays
* Three delays in a chain, each a MIM capacitor charged by gate-line fingers
* and a Schmitt trigger near VDD/2 that ends one hold. Each hold keeps the
* capacitor after it discharged, so the holds end in order, and rearm
* discharges all three at once. The charging current is a
* copy of I_P + I_C, which spreads far less over the corners than a string of
* pfets with their gates at vss did (1.8 times weaker at ss_cold than at tt),
* and it also lets the loops' own speed set the chain's length.

* supply slew detector
* While VDD rises faster than about 0.1 V/us, the current through a 2 pF MIM
* from VDD, mirrored, outweighs a one-finger copy of ptat_g and ramping is high.
* It keeps the first delay discharged until the CTAT release, so that no loop
* is released while the gate lines still have to follow the supply. Released
* inside the ramp at ff_hot, ota_ctat lagged the supply and left rc above its
* input range. A 1 ms ramp gives 4 nA and never trips it, and once hold_ctat
* is low it does nothing.
xcr vdd ramp_sense sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrd ramp_sense ramp_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrm ramp_low ramp_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xru ramp_low ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xri ramping ramp_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrj ramping ramp_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrs1 delay ramping dr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2 dr hold_ctat vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply detector
* A bandgap comparator of its own, fed from VDD alone, so that its trip holds
* whatever the holds do to the gate lines. A divider of VDD feeds two equal
* chains of stripes, one into a single pnp and one through a further stripe
* into eight. The single pnp's emitter sits higher at low VDD, and the two
* cross where the pnps carry VT ln 8 over that stripe. The trip is then a
* multiple of VEB plus a PTAT share, set by resistor ratios and the pnp alone,
* so the process corner barely moves it. We let it fall slightly with
* temperature, 1.53 V at -40 C and 1.47 to 1.51 V at 125 C on a rising
* supply, because the core and the bank need more headroom when cold. With the
* trip near 1.40 V at -40 C, the outputs rang up to 146% after the release.
* divider, 2 + 11 stripes over 44, about 0.6 uA at 1.8 V
* The top two stripes are in only while supply_low is high, which raises the
* trip by 85 to 110 mV. The falling trip is 1.36 to 1.45 V, well above a 1.2 V
* dip, and the 1 ms ramp does not chatter across it.
xsdh1 vdd sdh1 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdh2 sdh1 sdh2 vss sky130_fd_pr__res_high_po_0p35 l=40
xsds sdh2 supply_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdt1 sdh2 sdt1 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt2 sdt1 sdt2 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt3 sdt2 sdt3 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt4 sdt3 sdt4 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt5 sdt4 sdt5 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt6 sdt5 sdt6 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt7 sdt6 sdt7 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt8 sdt7 sdt8 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt9 sdt8 sdt9 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt10 sdt9 sdt10 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt11 sdt10 supply_tap vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb1 supply_tap sdb1 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb2 sdb1 sdb2 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb3 sdb2 sdb3 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb4 sdb3 sdb4 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb5 sdb4 sdb5 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb6 sdb5 sdb6 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb7 sdb6 sdb7 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb8 sdb7 sdb8 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb9 sdb8 sdb9 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb10 sdb9 sdb10 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb11 sdb10 sdb11 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb12 sdb11 sdb12 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb13 sdb12 sdb13 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb14 sdb13 sdb14 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb15 sdb14 sdb15 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb16 sdb15 sdb16 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb17 sdb16 sdb17 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb18 sdb17 sdb18 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb19 sdb18 sdb19 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb20 sdb19 sdb20 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb21 sdb20 sdb21 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb22 sdb21 sdb22 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb23 sdb22 sdb23 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb24 sdb23 sdb24 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb25 sdb24 sdb25 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb26 sdb25 sdb26 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb27 sdb26 sdb27 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb28 sdb27 sdb28 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb29 sdb28 sdb29 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb30 sdb29 sdb30 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb31 sdb30 sdb31 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb32 sdb31 sdb32 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb33 sdb32 sdb33 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb34 sdb33 sdb34 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb35 sdb34 sdb35 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb36 sdb35 sdb36 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb37 sdb36 sdb37 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb38 sdb37 sdb38 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb39 sdb38 sdb39 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb40 sdb39 sdb40 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb41 sdb40 sdb41 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb42 sdb41 sdb42 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb43 sdb42 sdb43 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb44 sdb43 vss vss sky130_fd_pr__res_high_po_0p35 l=40
* pnp chains, 8 stripes each, 0.4 uA each at the trip
xsa1 supply_tap sa1 vss sky130_fd_pr__res_high_po_0p35 l=40
xsa2 sa1 sa2 vss sky130_fd_pr__res_high_po_0p35 l=40
xsa3 sa2 sa3 vss sky130_fd_pr__res_high_po_0p35 l=40
xsa4 sa3 sa4 vss sky130_fd_pr__res_high_po_0p35 l=40
xsa5 sa4 sa5 vss sky130_fd_pr__res_high_po_0p35 l=40
xsa6 sa5 sa6 vss sky130_fd_pr__res_high_po_0p35 l=40
xsa7 sa6 sa7 vss sky130_fd_pr__res_high_po_0p35 l=40
xsa8 sa7 sense_one vss sky130_fd_pr__res_high_po_0p35 l=40
xse1 supply_tap se1 vss sky130_fd_pr__res_high_po_0p35 l=40
xse2 se1 se2 vss sky130_fd_pr__res_high_po_0p35 l=40
xse3 se2 se3 vss sky130_fd_pr__res_high_po_0p35 l=40
xse4 se3 se4 vss sky130_fd_pr__res_high_po_0p35 l=40
xse5 se4 se5 vss sky130_fd_pr__res_high_po_0p35 l=40
xse6 se5 se6 vss sky130_fd_pr__res_high_po_0p35 l=40
xse7 se6 se7 vss sky130_fd_pr__res_high_po_0p35 l=40
xse8 se7 sense_eight vss sky130_fd_pr__res_high_po_0p35 l=40
xsep sense_eight emitter_eight vss sky130_fd_pr__res_high_po_0p35 l=146
xsq1 vss vss sense_one sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq8a vss vss emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq8b vss vss emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq8c vss vss emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq8d vss vss emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq8e vss vss emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq8f vss vss emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq8g vss vss emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq8h vss vss emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
* comparator bias
* A string like the dead detector's pull-up, so the comparator still works with
* the core dead or collapsed in a dip, 0.08 uA at 1.4 V and 0.19 uA at 1.8 V
* (tt). The tail runs at three times that. A weaker tail took 0.8 us longer to
* see a 1.2 V dip at sf, 27 C.
xsu1 su1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2 su2 vss su1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu3 su3 vss su2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu4 su4 vss su3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu5 su5 vss su4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu6 compare_bias vss su5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsud compare_bias compare_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* comparator, lvt nfet pair
* The inputs sit at VEB, 0.55 to 0.85 V, too high for a pfet pair at 1.3 V.
* Each mV of offset moves the trip by about 14 mV, hence the large pair and the
* long mirror. With w=4 l=4 and w=1 l=4 the trip spread by 48 mV sigma over 40
* seeds at tt, 125 C, now by 18 mV.
xsct compare_tail compare_bias vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsca compare_out sense_one compare_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xscb compare_mirror sense_eight compare_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xscm compare_mirror compare_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscn compare_out compare_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output stage and inverter
* compare_out sits near VDD while the supply is good and falls to the tail on
* a low supply, or while the comparator is still unbiased. The output pfet is
* twice a mirror device against half a tail, so it switches where the pair
* balances. On a low supply it pulls supply_low up hard, so the alarm is quick
* and the recovery slow.
xsop supply_low compare_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xson supply_low compare_bias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsoi supply_ok supply_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsoj supply_ok supply_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* re-arm
* A dead core or a low supply raises rearm, which discharges all three delays
* at once and sets the bank hold directly.
xran rearm kb rearm_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrbn rearm_s supply_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrap rearm kb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrbp rearm supply_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* CTAT release, 12 x 12 um (0.3 pF), 2 + 1 fingers
* It must also outlast the dead detector at power-up. A 0.13 pF capacitor
* charged past the trigger before k rose at ff_hot, 125 C, and the tie never
* held.
xmdu1 delay ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xmdu2 delay ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn delay rearm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd delay vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xst1 hold_ctat delay sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst2 sn delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst3 vdd hold_ctat sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst4 hold_ctat delay sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xst5 sp delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xst6 vss hold_ctat sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg hold_ctat_n hold_ctat vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmh hold_ctat_n hold_ctat vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* PTAT release, 15 x 15 um (0.45 pF), 4 + 2 fingers
* The phase in which the boosted ota_ctat settles I_C on the replica. At 125 C
* the tie starts it from up to 1.7 times the final I_C.
xpdu1 delay_ptat ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xpdu2 delay_ptat ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xpdn delay_ptat hold_ctat vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdr delay_ptat rearm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcd delay_ptat vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xpst1 hold_ptat delay_ptat psn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpst2 psn delay_ptat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpst3 vdd hold_ptat psn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpst4 hold_ptat delay_ptat psp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpst5 psp delay_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpst6 vss hold_ptat psp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpmg hold_ptat_n hold_ptat vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpmh hold_ptat_n hold_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* bank release, 20 x 20 um (0.8 pF), 4 + 2 fingers
* The phase in which the boosted ota_ptat takes ptat_g over from the replica.
* It is the longer of the two, because at ss_cold, 125 C the replica gives
* only 61% of I_P and ota_ptat has the most to slew.
xbdu1 delay_bank ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xbdu2 delay_bank ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xbdn delay_bank hold_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr delay_bank rearm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbcd delay_bank vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbst1 bank_trigger delay_bank bsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbst2 bsn delay_bank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbst3 vdd bank_trigger bsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbst4 bank_trigger delay_bank bsp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbst5 bsp delay_bank vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbst6 vss bank_trigger bsp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bank hold, set by rearm itself
* A re-arm pulls hold_n down through this gate at once, while the loop holds
* wait for their delays to discharge, so the bank is cut before the replica
* and the tie move the gate lines. Set last of the three, it let a 5 ns
* spike of 150% through at sf, 1.62 V, 27 C.
xbna hold_n bank_trigger vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbnb hold_n rearm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbpa bnp bank_trigger vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
xbpb hold_n rearm bnp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
xbmg hold hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbmh hold hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* gate-line replica
* Until the PTAT release, ptat_g is switched onto a diode of six times the
* core branch's W/L, fed from a resistor, so the core sits near its nominal
* current with no dead zone for ota_ptat to slew across. VDD less a VSG over a
* 36 um stripe (about 34 kOhm) gives the core 61% (ss_cold, 125 C) to 135%
* (ff_hot_high, -40 C) of its own current at the PTAT release, and the 25 uA
* diode is stiff enough to override both OTA output stages. The 45 um stripe
* of the one-phase release left I_P half its value at ss_cold, 125 C. The pfet
* switch is standard VT, because an lvt one leaks 13 nA from the idle replica
* into ptat_g at 125 C.
xrep rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
xrr rep rr vss sky130_fd_pr__res_high_po_0p35 l=36
xrs rr hold_ptat vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpn ptat_g hold_ptat rep vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpp ptat_g hold_ptat_n rep vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tie ctat_g to ptat_g until the CTAT release
* lvt switches, which still conduct at ss, -40 C with the lines near mid-supply
xtn ctat_g hold_ctat ptat_g vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp ctat_g hold_ctat_n ptat_g vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* short the ota_ctat inputs until the CTAT release
* With ctat_g forced, rc and ec differ by tens of mV and ota_ctat would wind
* its Miller capacitor up, then throw ctat_g off at release. Holding rc at ec
* keeps it balanced until it takes over.
xsn rc hold_ctat ec vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsp rc hold_ctat_n ec vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire estimates
cwk k vss 10f
cwt hold vss 10f
cwc hold_ctat vss 10f
cwp hold_ptat vss 10f
cws supply_low vss 10f
cwo supply_ok vss 10f
cwr rearm vss 10f
cwa sense_one vss 10f
cwb sense_eight vss 10f
.ends startup
