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
* and a Schmitt trigger near VDD/2 that ends one hold. k high or supply_low
* discharges the first capacitor, and each hold discharges the capacitor after
* it, so all three holds are set again in order. The charging current is a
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
* is low it does nothing. The supply detector below re-arms the start-up.
xcr vdd ramp_sense sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrd ramp_sense ramp_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrm ramp_low ramp_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xru ramp_low ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xri ramping ramp_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrj ramping ramp_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrs1 delay ramping dr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2 dr hold_ctat vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply detector
* Compares a fraction of VDD with a copy of the output current, I_P + I_C,
* through a res_high_po stripe. I_P R = dVEB R/R1 and I_C R = VEB R/R2, so the
* reference depends only on resistor ratios and the pnp, and the trip lands
* near 1.4 V at every corner, between the 1.2 V dip and the 1.62 V minimum. One
* VSG as the reference would spread 0.26 V over the corners. Below the trip
* supply_low discharges the first delay, so the chain sets all three holds
* again and runs from the start once VDD is back.
* It acts only once the PTAT loop is released. Under the holds the gate lines
* sit on the tie and the replica, the copy runs up to 1.8 times its settled
* value at ff, -40 C, and the detector would then hold the chain at 1.98 V.
* reference, 4 + 4 fingers, about 1 uA into 375 kOhm
xsrp sref ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xsrc sref ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xsrr1 sref sr1 vss sky130_fd_pr__res_high_po_0p35 l=40
xsrr2 sr1 sr2 vss sky130_fd_pr__res_high_po_0p35 l=40
xsrr3 sr2 sr3 vss sky130_fd_pr__res_high_po_0p35 l=40
xsrr4 sr3 sr4 vss sky130_fd_pr__res_high_po_0p35 l=40
xsrr5 sr4 sr5 vss sky130_fd_pr__res_high_po_0p35 l=40
xsrr6 sr5 sr6 vss sky130_fd_pr__res_high_po_0p35 l=40
xsrr7 sr6 sr7 vss sky130_fd_pr__res_high_po_0p35 l=40
xsrr8 sr7 sr8 vss sky130_fd_pr__res_high_po_0p35 l=40
xsrr9 sr8 sr9 vss sky130_fd_pr__res_high_po_0p35 l=40
xsrr10 sr9 vss vss sky130_fd_pr__res_high_po_0p35 l=40
* divider, 14 stripes over 6, 2.4 uA at 1.8 V
* Tap at 0.30 of VDD puts the settled trip near 1.4 V. The 8 um stripe at the
* foot is shorted while supply_low is high, which raises the trip by about 2%
* so that the 1 ms ramp does not chatter across it.
xsdt1 vdd sd1 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt2 sd1 sd2 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt3 sd2 sd3 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt4 sd3 sd4 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt5 sd4 sd5 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt6 sd5 sd6 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt7 sd6 sd7 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt8 sd7 sd8 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt9 sd8 sd9 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt10 sd9 sd10 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt11 sd10 sd11 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt12 sd11 sd12 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt13 sd12 sd13 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdt14 sd13 stap vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb1 stap sb1 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb2 sb1 sb2 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb3 sb2 sb3 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb4 sb3 sb4 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb5 sb4 sb5 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdb6 sb5 sb6 vss sky130_fd_pr__res_high_po_0p35 l=40
xsdh sb6 vss vss sky130_fd_pr__res_high_po_0p35 l=8
xshs sb6 supply_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* comparator, lvt pfet pair at about 0.12 uA each
* The pair runs with its inputs near 0.4 V, so it still works at 1.2 V at ss.
xsmt stail ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xsma sa stap stail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsmb supply_ok sref stail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsna sa sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnb supply_ok sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output stage against a one-finger load
* Taken off the pair's load side, supply_ok swings only up to its tail, so an
* nfet against a gate-line finger turns it into a full-swing supply_low.
xsi supply_low supply_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsj supply_low ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* discharge of the first delay after the PTAT release
xsd delay supply_low sdg vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg sdg hold_ptat_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CTAT release, 12 x 12 um (0.3 pF), 2 + 1 fingers
* It must also outlast the dead detector at power-up. A 0.13 pF capacitor
* charged past the trigger before k rose at ff_hot, 125 C, and the tie never
* held.
xmdu1 delay ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xmdu2 delay ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn delay k vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
xbcd delay_bank vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbst1 hold delay_bank bsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbst2 bsn delay_bank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbst3 vdd hold bsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbst4 hold delay_bank bsp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbst5 bsp delay_bank vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbst6 vss hold bsp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbmg hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbmh hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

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
cwr sref vss 10f
cwd stap vss 10f
.ends startup
