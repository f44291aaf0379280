* PTAT core bipolars and unit resistor stripes
.subckt bjt_core ea eb ec rc vss

* Q1 at the centre of the 3 x 3 array
xq1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q8, the ring of eight around Q1
xq8a vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8b vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8c vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8d vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8e vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8f vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8g vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8h vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q3, fed with half of I_P
xq3 vss vss ec sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1, two unit stripes of about 5.2 kOhm
* The 21.5 um unit puts I_P near 5.2 uA at 54 mV of dVEB, and centres the
* output before trim, 8.9 to 12.1 uA over the corners, in the range that
* codes 15 to 0 bring to 10 uA.
xr1a eb r1m vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr1b r1m e8 vss sky130_fd_pr__res_high_po_1p41 l=21.5

* R2, 26 unit stripes and one longer stripe that sets R2/R1 = 13.67
* R2/R1 from `python3 -m tools.weighting` at tt, which equalises the output
* at -40 and 125 C. The extra 0.33 unit goes into one 28.5 um stripe.
xr2s1 rc r2n1 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s2 r2n1 r2n2 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s3 r2n2 r2n3 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s4 r2n3 r2n4 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s5 r2n4 r2n5 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s6 r2n5 r2n6 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s7 r2n6 r2n7 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s8 r2n7 r2n8 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s9 r2n8 r2n9 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s10 r2n9 r2n10 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s11 r2n10 r2n11 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s12 r2n11 r2n12 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s13 r2n12 r2n13 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s14 r2n13 r2n14 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s15 r2n14 r2n15 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s16 r2n15 r2n16 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s17 r2n16 r2n17 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s18 r2n17 r2n18 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s19 r2n18 r2n19 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s20 r2n19 r2n20 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s21 r2n20 r2n21 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s22 r2n21 r2n22 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s23 r2n22 r2n23 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s24 r2n23 r2n24 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s25 r2n24 r2n25 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s26 r2n25 r2n26 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xr2s27 r2n26 vss vss sky130_fd_pr__res_high_po_1p41 l=28.5

* dummy stripes at both ends of the resistor array
xrd1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=21.5
xrd2 vss vss vss sky130_fd_pr__res_high_po_1p41 l=21.5

* dummy stripes of the long stripe's length on both sides of it
xrd3 vss vss vss sky130_fd_pr__res_high_po_1p41 l=28.5
xrd4 vss vss vss sky130_fd_pr__res_high_po_1p41 l=28.5
.ends bjt_core
