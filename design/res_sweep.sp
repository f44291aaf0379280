res_high_po stripe against temperature, for the stripe law fit

* ngspice expands $PDK_ROOT. tools.weighting replaces this line with the
* kit and corner in use.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* One stripe of R1 by default. The heads carry no TC, so the fitted TC1 of
* a stripe this short sits below the body's 5.14e-4.
.param length = 21.3

xstripe top 0 0 sky130_fd_pr__res_high_po_1p41 l={length}
iforce 0 top dc 1u

* Two columns, temperature in C and resistance in ohms
.control
set num_threads=1
dc temp -40 125 5
let resistance = v(top) / @iforce[dc]
wrdata res_sweep.dat resistance
.endc

.end
