caudsm start-up with the clock starting 0.5 us after enable
.param vin_diff=0.45 tclk0=700n ten=200n st_level=0
.include top_fixture.spice

* Allow 2 ns steps: at the four corners the common-mode errors move by at most 0.3 mV against
* 1 ns steps, in three quarters of the CPU time (design notes).
.tran 1n 2.25u 0 2n
.options klu

.control
set num_threads=1
save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcmi) v(xdut.vbp) v(xdut.vbn)
run

* bias lines against their final values, 0.5 us after en
meas tran vbp_end find v(xdut.vbp) at=2.2u
meas tran vbp_05 find v(xdut.vbp) at=0.7u
meas tran vbn_end find v(xdut.vbn) at=2.2u
meas tran vbn_05 find v(xdut.vbn) at=0.7u
let bias_err_pct = 100*max(abs(vbp_05 - vbp_end)/vbp_end, abs(vbn_05 - vbn_end)/vbn_end)
echo "bias_err_pct = $&bias_err_pct"
set clock_start = 700e-9
.endc
.include cm_window.spice
.end
