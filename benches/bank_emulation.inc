* Gate-line emulation for the output bank's block benches
* Each line comes from a 40-unit branch, diode-connected through an ideal shift of VDD - 1.5 V.
* That holds the branch drain at 1.5 V - VSG (0.5 V at ss_cold to 0.8 V at ff_hot) whatever the
* supply, as the core OTAs hold the emitters. A plain diode connection leaves the branch cascode
* in triode at ff_hot and reads the copies 3.7% high, and a drain that follows the supply hides
* the line sensitivity that the sum copies share with the core.
vdrop drop 0 -1.5
xptat_emulation ptat_emulation_drain ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40 mult=40
xptat_emulation_cascode ptat_emulation_out ptat_c ptat_emulation_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40
iptat ptat_emulation_out 0 5.1u
eptat_loop ptat_g ptat_lift ptat_emulation_out 0 1
eptat_lift ptat_lift drop vdd 0 1
eptat_c ptat_c ptat_shift ptat_g 0 1
vptat_shift ptat_shift 0 -0.22
xctat_emulation ctat_emulation_drain ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40 mult=40
xctat_emulation_cascode ctat_emulation_out ctat_c ctat_emulation_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40
ictat ctat_emulation_out 0 4.9u
ectat_loop ctat_g ctat_lift ctat_emulation_out 0 1
ectat_lift ctat_lift drop vdd 0 1
ectat_c ctat_c ctat_shift ctat_g 0 1
vctat_shift ctat_shift 0 -0.22
