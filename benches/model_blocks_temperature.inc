* Temperature sweep, PTAT copy on ITEST
.control
set num_threads=1
set wr_singlescale

* operating point at the corner
op
let vload = v(load0)
echo "load_voltage = $&vload"
let iptat = i(vpa)
let itest_ptat = i(vitest)
echo "ptat_branch = $&iptat"
echo "ptat_copy = $&itest_ptat"

* Every point needs gmin stepping, about 2 s at each, so the grid is coarse.
dc temp -40 125 15
let dveb = v(ea) - v(xcore.e8)
let veb = v(ec)
let iptat = i(vpa)
let ictat = i(vpr)
let iout = (i(vprobe0) + i(vprobe1) + i(vprobe2) + i(vprobe3) + i(vprobe4) + i(vprobe5) + i(vprobe6)) / 7
let stripe = v(stripe) / 1u
let loop_error = abs(v(eb) - v(ea)) + abs(v(rc) - v(ec))
let iout_1ua = (i(vsmall_probe0) + i(vsmall_probe1) + i(vsmall_probe2) + i(vsmall_probe3) + i(vsmall_probe4) + i(vsmall_probe5) + i(vsmall_probe6) + i(vsmall_probe7)) / 8
wrdata model_temperature.dat dveb veb iptat ictat iout stripe loop_error iout_1ua
.endc
