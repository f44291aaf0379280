* OTA tail reference and cascode gate lines
.subckt bias ibias vbn ptat_c ctat_c vdd vss

* current limit
* An overdriven core can push ibias up a hundredfold, and the OTA sinks would
* follow and hold the gate lines low against the loops. About 100 kOhm here
* drops 0.1 V at 1 uA but squeezes the uncascoded copy out of saturation
* near ten times nominal.
xrl ibias nd vss sky130_fd_pr__res_high_po_0p35 l=100

* tail reference, 8 fingers at the 1 uA bias copy
xmn nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8

* vbn filter
* The OTA sinks copy vbn, and vbn copies ptat_g, so ptat_g closes a second,
* positive loop through ota_ptat. Its gain is near 2 at the PTAT crossover
* without a filter. About 190 kOhm against 3.2 pF of MIM and 2.7 pF of gates
* puts its pole near 140 kHz.
xrf nd vbn vss sky130_fd_pr__res_high_po_0p35 l=200
xcf vbn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* cascode lines
* A long lvt diode at 0.5 uA sits deeper than the U mirror device by what
* each strong-inversion mirror finger needs, 0.15 V above its saturation
* voltage at ss, -40 C, and still leaves 0.3 V across its cascode over a 0.84 V
* emitter there. The CTAT diode is narrower, because I_C runs 1.4 times I_P
* at -40 C and the converter finger needs more.
xmp ptat_c ptat_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp ptat_c vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xmc ctat_c ctat_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xnc ctat_c vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4

* wire estimates
cwn vbn vss 30f
.ends bias
