Start-up paths left into the loops and the bank after release
* Every device through which the start-up reaches the loops and the bank
* after release is read once the circuit has settled, and the magnitudes are
* summed: the replica, tie and rc-ec switches, the bias injector, both OTA
* holds, the boost devices of both OTAs (tail switch, load bypass, slew pair,
* boosted second stage) and the bank hold.
vdd vdd 0 pwl(0 0 10u {vdd})
vtrim3 drive_trim3 0 pwl(0 0 10u {vdd})
vtrim2 drive_trim2 0 0
vtrim1 drive_trim1 0 0
vtrim0 drive_trim0 0 0
vrst drive_rst 0 0
vsck drive_sck 0 0
vsdi drive_sdi 0 0
vcs drive_cs 0 pwl(0 0 10u {vdd})
vrange drive_range 0 0
vitest itest 0 0.6
.include benches/harness.inc
.save v(vdd) v(temperature) i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7) i(vdd) i(vitest)
+ v(xdut.rc) v(xdut.ec) v(xdut.hold) @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xstartup.xpn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xstartup.xpp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstartup.xtn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xstartup.xtp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xstartup.xsn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xstartup.xsp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xstartup.xib.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota_ptat.xhn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xota_ptat.xhp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xota_ctat.xhn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xota_ctat.xhp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota_ptat.xm5s.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xota_ptat.xbs3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota_ptat.xbs4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota_ctat.xm1a.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xota_ctat.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xota_ctat.xbs3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota_ctat.xbs4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xota_ctat.xm6b.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota_ctat.xm7s.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbank.xbank_hold.msky130_fd_pr__pfet_01v8[id]

.control
tran 0.2u 50u
meas tran end_out0 find i(vprobe0) at=49u
meas tran end_out1 find i(vprobe1) at=49u
meas tran end_out2 find i(vprobe2) at=49u
meas tran end_out3 find i(vprobe3) at=49u
meas tran end_out4 find i(vprobe4) at=49u
meas tran end_out5 find i(vprobe5) at=49u
meas tran end_out6 find i(vprobe6) at=49u
meas tran end_out7 find i(vprobe7) at=49u
meas tran end_ictat find @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id] at=49u
meas tran end_rc find v(xdut.rc) at=49u
meas tran end_ec find v(xdut.ec) at=49u
meas tran end_kick find v(xdut.hold) at=49u
meas tran end_temp find v(temperature) at=49u
meas tran end_vdd find v(vdd) at=49u
let end_outs = vector(8)
let k = 0
foreach name end_out0 end_out1 end_out2 end_out3 end_out4 end_out5 end_out6 end_out7
  let end_outs[k] = $name
  let k = k + 1
end
* outputs the trim can still bring to 10 uA, at code 8
let end_alive = (vecmin(end_outs) gt 8.42e-6) and (vecmax(end_outs) lt 12.7e-6)
* I_C share of the code-8 output from the weighting, -40 to 125 C
let end_share = 0.486 - 1.466e-3*(end_temp - 27) + 3.9e-7*(end_temp - 27)^2
let end_icnom = end_share*mean(end_outs)
let end_alive = end_alive and (end_ictat gt 0.8*end_icnom) and (end_ictat lt 1.2*end_icnom)
let end_alive = end_alive and (abs(end_rc - end_ec) lt 0.02) and (end_kick lt end_vdd/2)
meas tran replica_n find @m.xdut.xstartup.xpn.msky130_fd_pr__nfet_01v8_lvt[id] at=49u
meas tran replica_p find @m.xdut.xstartup.xpp.msky130_fd_pr__pfet_01v8[id] at=49u
meas tran tie_n find @m.xdut.xstartup.xtn.msky130_fd_pr__nfet_01v8_lvt[id] at=49u
meas tran tie_p find @m.xdut.xstartup.xtp.msky130_fd_pr__pfet_01v8_lvt[id] at=49u
meas tran short_n find @m.xdut.xstartup.xsn.msky130_fd_pr__nfet_01v8_lvt[id] at=49u
meas tran short_p find @m.xdut.xstartup.xsp.msky130_fd_pr__pfet_01v8_lvt[id] at=49u
meas tran bias_inject find @m.xdut.xstartup.xib.msky130_fd_pr__pfet_01v8_lvt[id] at=49u
meas tran hold_ptat_n find @m.xdut.xota_ptat.xhn.msky130_fd_pr__nfet_01v8_lvt[id] at=49u
meas tran hold_ptat_p find @m.xdut.xota_ptat.xhp.msky130_fd_pr__pfet_01v8_lvt[id] at=49u
meas tran hold_ctat_n find @m.xdut.xota_ctat.xhn.msky130_fd_pr__nfet_01v8_lvt[id] at=49u
meas tran hold_ctat_p find @m.xdut.xota_ctat.xhp.msky130_fd_pr__pfet_01v8_lvt[id] at=49u
meas tran boost_ptat_tail find @m.xdut.xota_ptat.xm5s.msky130_fd_pr__nfet_01v8[id] at=49u
meas tran boost_ptat_load_d find @m.xdut.xota_ptat.xbs3.msky130_fd_pr__pfet_01v8[id] at=49u
meas tran boost_ptat_load_x find @m.xdut.xota_ptat.xbs4.msky130_fd_pr__pfet_01v8[id] at=49u
meas tran boost_ctat_slew_x find @m.xdut.xota_ctat.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] at=49u
meas tran boost_ctat_slew_d find @m.xdut.xota_ctat.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] at=49u
meas tran boost_ctat_load_d find @m.xdut.xota_ctat.xbs3.msky130_fd_pr__pfet_01v8[id] at=49u
meas tran boost_ctat_load_x find @m.xdut.xota_ctat.xbs4.msky130_fd_pr__pfet_01v8[id] at=49u
meas tran boost_ctat_source find @m.xdut.xota_ctat.xm6b.msky130_fd_pr__pfet_01v8[id] at=49u
meas tran boost_ctat_sink find @m.xdut.xota_ctat.xm7s.msky130_fd_pr__nfet_01v8[id] at=49u
meas tran bank_hold find @m.xdut.xbank.xbank_hold.msky130_fd_pr__pfet_01v8[id] at=49u
let kick_na = 0
foreach name replica_n replica_p tie_n tie_p short_n short_p bias_inject hold_ptat_n hold_ptat_p hold_ctat_n hold_ctat_p boost_ptat_tail boost_ptat_load_d boost_ptat_load_x boost_ctat_slew_x boost_ctat_slew_d boost_ctat_load_d boost_ctat_load_x boost_ctat_source boost_ctat_sink bank_hold
  let kick_na = kick_na + 1e9*abs($name)
end
if end_alive eq 0
  let kick_na = 1000
end
echo "kick_na = $&kick_na"
.endc
.end
