* Cascoded PMOS mirror of the PTAT core
* U = pfet_01v8_lvt w=0.5 l=16 is the unit finger of every gate-line copy, so all
* ratios are whole finger counts. The long, narrow finger keeps a copy in strong
* inversion (gm/I near 5 /V at tt), which puts the current mismatch of a 40 U copy
* near 0.3% sigma, where the first cut's w=1 l=2 finger gave 1.7%. Low VT keeps
* VSG near 1.0 V at ss, -40 C.
.subckt core_mirror ptat_g ptat_c ia ib ic ibias isense vdd

* Q1 branch, 40 U at I_P
xma sa ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40 mult=40
xmac ia ptat_c sa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40

* Q8 branch, 40 U at I_P
xmb sb ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40 mult=40
xmbc ib ptat_c sb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40

* Q3 bias, half of I_P
xmc sc ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=20 mult=20
xmcc ic ptat_c sc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20

* bias reference, 8 U, about 1 uA
* Left without a cascode because bias builds ptat_c from this current, so the
* start-up's pre-bias of ptat_g alone must be able to start it.
xmd ibias ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8

* start-up sense, 4 U, about 0.5 uA
* Cascoded like the core branches, so the start-up sees current only once the
* cascode line is up and the core itself can conduct.
xme se ptat_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xmec isense ptat_c se vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4

* wire estimates
cwg ptat_g vdd 60f
cwc ptat_c vdd 30f
.ends core_mirror
