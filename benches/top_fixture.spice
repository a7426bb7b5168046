* whole-modulator fixture: top cell, supplies, references, clock and controls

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

* clock and controls through 50 ohm; the clock starts at tclk0, en rises at ten
vclk_src clk_src 0 pulse(0 {vdd} {tclk0} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_src clk 50
ven_src en_src 0 pwl(0 0 {ten} 0 {ten+0.3n} {vdd})
ren en_src en 50
vst_src st_src 0 {st_level}
rst st_src st_short 50

xdut vinp vinn vrefp vrefn vcm vcmi ibias clk en st_short dout vdda vssa vddd vssd caudsm
cdout dout vssd 20f
