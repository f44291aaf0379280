* Output voltage of IOUT7 at the corner's supply and temperature
.control
set num_threads=1
set wr_singlescale
op
let top = v(vdd) - 0.5
set top = "$&top"
let step = ($top - 0.3) / 4
set step = "$&step"
dc vforce7 0.3 $top $step
let iout7 = i(vprobe7)
wrdata model_output.dat iout7
.endc
