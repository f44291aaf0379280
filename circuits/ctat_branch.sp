* VBE-over-R2 converter device
.subckt ctat_branch ctat_g ctat_c ir2 vdd
* 40 U at I_C, the same finger as the core mirror so that ctat_g and ptat_g differ by tens of mV
xmr sr ctat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40 mult=40
xmrc ir2 ctat_c sr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40
* wire estimate
cwg ctat_g vdd 40f
.ends ctat_branch
