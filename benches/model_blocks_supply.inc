* CTAT copy on ITEST, then the supply sweep, at the corner's temperature
.control
set num_threads=1
set wr_singlescale
op
let supply = v(vdd)
set supply = "$&supply"
alter vsel_ptat dc = 0
alter vsel_ctat dc = $supply
op
let ictat = i(vpr)
let itest_ctat = i(vitest)
echo "ctat_branch = $&ictat"
echo "ctat_copy = $&itest_ctat"

alter vsel_ctat dc = 0
dc vsupply 1.62 1.98 0.09
let iout = (i(vprobe0) + i(vprobe1) + i(vprobe2) + i(vprobe3) + i(vprobe4) + i(vprobe5) + i(vprobe6)) / 7
wrdata model_supply.dat iout
.endc
