* Power-up start-up: replica pre-bias, hold of both loops, timed release
.subckt startup isense ptat_g ctat_g rc ec ibias hold hold_n vdd vss

* dead detector
* The sense copy is cascoded like the core, so k falls only once the cascode
* lines are up and the core itself conducts. The pull-up is a string of 20 um
* lvt pfets (no bin is longer) with their gates at vss, on from VDD near 0.5 V,
* about 0.3 uA at 1.8 V. Against four times the 0.5 uA sense copy, k is high
* below roughly 15% of nominal. Only a dead core ever sets the hold again, so
* the threshold may move with the supply.
xms isense isense vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn k isense vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xmku1 ku1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmku2 ku2 vss ku1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmku3 ku3 vss ku2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmku4 k vss ku3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xki kb k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkj kb k vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bias injection while dead
* ibias alone charges the 6 pF of vbn at only 0.17 V/us, which left the
* cascode lines down for 4 us at ss, -40 C. About 2 uA more into ibias brings
* them up in 1 us, and stops as soon as the core conducts, so vbn has settled
* to its own level before the release.
xib ibias kb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release delay
* The cap charges once the core is up, and the hold ends when it reaches the
* trigger's threshold near VDD/2. That is C VDD/2 over a string current that
* follows the supply, 1 to 3 us, and gives the replica below time to settle.
xmdu1 du1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdu2 delay vss du1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdn delay k vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd delay vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* hold drivers
* A Schmitt trigger on the delay node, so the hold ends in nanoseconds though
* the node crosses at 0.3 V/us. hold is high from power-up, because k rises
* with the pull-ups while the sense copy is still zero.
xst1 hold delay sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst2 sn delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst3 vdd hold sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst4 hold delay sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xst5 sp delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xst6 vss hold sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmh hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* gate-line replica
* While held, ptat_g is switched onto a diode of six times the core branch's
* W/L, fed from a resistor, so the core sits near its nominal current with no
* dead zone for ota_ptat to slew across. VDD less a VSG over a poly resistor
* follows the core's own current over the corners within about 40%, and the
* 20 uA diode is stiff enough to override both OTA output stages. The pfet
* switch is standard VT, because an lvt one leaks 13 nA from the idle replica
* into ptat_g at 125 C.
xrep rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
xrr rep rr vss sky130_fd_pr__res_high_po_0p35 l=45
xrs rr hold vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpn ptat_g hold rep vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpp ptat_g hold_n rep vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tie ctat_g to ptat_g
* lvt switches, which still conduct at ss, -40 C with the lines near mid-supply
xtn ctat_g hold ptat_g vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp ctat_g hold_n ptat_g vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* short the ota_ctat inputs while tied
* With ctat_g forced, rc and ec differ by tens of mV and ota_ctat would wind
* its Miller capacitor up, then throw ctat_g off at release. Holding rc at ec
* keeps it balanced until it takes over.
xsn rc hold ec vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsp rc hold_n ec vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire estimates
cwk k vss 10f
cwt hold vss 10f
.ends startup
