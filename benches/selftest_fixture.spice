* self-test fixture: the top cell with the controller in d_cosim driving st_short

.include ../spice/caudsm_int1_wl.spice
.include ../spice/caudsm_int2_wl.spice
.include ../spice/caudsm.spice
.include fixture.spice

.param tclk=62.5n

* input through 500 ohm a side
vinp_src inp_src 0 {0.9 + vin_diff/2}
rinp inp_src vinp 500
vinn_src inn_src 0 {0.9 - vin_diff/2}
rinn inn_src vinn 500

* clock and en through 50 ohm; the clock starts at tclk0, en rises at ten
vclk_src clk_src 0 pulse(0 {vdd} {tclk0} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_src clk 50
ven_src en_src 0 pwl(0 0 {ten} 0 {ten+0.3n} {vdd})
ren en_src en 50

* controller reset released at trst, start request for one cycle from tstart
vrst_src rst_n_in 0 pwl(0 0 {trst} 0 {trst+0.3n} {vdd})
vstart_src st_start_in 0 pwl(0 0 {tstart} 0 {tstart+0.3n} {vdd} {tstart+tclk} {vdd} {tstart+tclk+0.3n} 0)

* Bridge the controller's inputs at half the supply with 10 ps, not the default 1 ns, so that
* its clock edges fall on those of the clk pin.
ain [clk rst_n_in st_start_in dout] [clk_d rst_n_d st_start_d dout_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* The controller, compiled by the deck. Its outputs follow the clock by d_cosim's delay, given
* here as 1 ns for the routed controller's clock to output.
actrl [clk_d rst_n_d st_start_d dout_d] [st_short_d st_sdo_d st_busy_d st_done_d] selftest
.model selftest d_cosim simulation="ivlng" sim_args=["selftest_cosim.vvp"] delay=1n

* controller outputs; st_short reaches the top cell through 50 ohm
aout [st_short_d st_sdo_d st_busy_d st_done_d] [st_src st_sdo st_busy st_done] to_volts
.model to_volts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
rst st_src st_short 50

xdut vinp vinn vrefp vrefn vcm vcmi ibias clk en st_short dout vdda vssa vddd vssd caudsm
cdout dout vssd 20f
