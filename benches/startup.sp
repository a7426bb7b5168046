caudsm start-up: enable with the clock running, integrator output common mode
.param vin_diff=0.45 tclk0=0 ten=200n st_level=0
.include top_fixture.spice

* Allow 2 ns steps: at the four corners the common-mode errors move by at most 0.3 mV against
* 1 ns steps, in three quarters of the CPU time (design notes).
.tran 1n 2.25u 0 2n
.options klu

.control
set num_threads=1
save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcmi) v(xdut.cmfb1) v(xdut.cmfb2) v(xdut.vbcm)
run
set clock_start = 0
.endc
.include cm_window.spice
.end
