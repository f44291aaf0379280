Input offset of both loop amplifiers, each in a unity-gain follower
.include benches/leaves.inc
vdd vdd 0 {vdd}

* common mode, VEB of a kit pnp at each input's branch current
* The core sets I_P = dVEB/R1, so the bench feeds a PTAT 5.1 uA (27 C) to the
* ota_ptat side and half of it, the Q3 bias, to the ota_ctat side.
bcore_ptat 0 cm_ptat i = 5.1u*(temper + 273.15)/300.15
xq_ptat 0 0 cm_ptat sky130_fd_pr__pnp_05v5_W3p40L3p40
bcore_ctat 0 cm_ctat i = 2.55u*(temper + 273.15)/300.15
xq_ctat 0 0 cm_ctat sky130_fd_pr__pnp_05v5_W3p40L3p40

* tail bias from the bias block, fed the 8 U copy of I_P
bibias vdd ibias i = 1.02u*(temper + 273.15)/300.15
xbias ibias vbn ptat_c ctat_c vdd 0 bias

* followers, as in matte_bias
xota_ptat cm_ptat out_ptat out_ptat vbn 0 vdd 0 vdd vdd 0 ota_ptat
xota_ctat cm_ctat out_ctat out_ctat vbn 0 vdd 0 vdd vdd 0 ota_ctat

* gate-line loads
* 207 units of 46 fF and 0.24 pF of wire on ptat_g, 127 units and 0.22 pF
* on ctat_g, at tt
xload_ptat out_ptat vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xload_ctat out_ctat vdd sky130_fd_pr__cap_mim_m3_1 w=55 l=55

.control
* No transient fallback: an op that Newton and gmin or source stepping can't
* converge fails the figures instead.
optran 1 1 1 0 0 0
op
if $sim_status = 0
  echo "operating point: Newton, with gmin or source stepping where needed, no transient"
  let ptat_mv = 1000*(v(out_ptat) - v(cm_ptat))
  let ctat_mv = 1000*(v(out_ctat) - v(cm_ctat))
  let cm_ptat_v = v(cm_ptat)
  let cm_ctat_v = v(cm_ctat)
  echo "cm_ptat_v = $&cm_ptat_v"
  echo "cm_ctat_v = $&cm_ctat_v"
  * a follower more than 20 mV off is not regulating
  if (abs(ptat_mv) gt 20) or (abs(ctat_mv) gt 20)
    echo "no valid offset: a follower is more than 20 mV off its input"
    let ptat_mv = 1000
    let ctat_mv = 1000
  end
else
  echo "no valid offset: the operating point did not converge"
  let ptat_mv = 1000
  let ctat_mv = 1000
end
echo "ptat_mv = $&ptat_mv"
echo "ctat_mv = $&ctat_mv"
.endc
.end
