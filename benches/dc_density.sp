caudsm ones density with +0.45 V differential DC input
.include ../spice/caudsm_int1_wl.spice
.include ../spice/caudsm_int2_wl.spice
.include ../spice/caudsm.spice
.include fixture.spice

.param tclk=62.5n ten=100n

* input through 500 ohm a side
vinp_src inp_src 0 1.125
rinp inp_src vinp 500
vinn_src inn_src 0 0.675
rinn inn_src vinn 500

* clock and controls through 50 ohm, 0.2 ns edges
vclk_src clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_src clk 50
ven_src en_src 0 pwl(0 0 {ten} 0 {ten+0.3n} {vdd})
ren en_src en 50
vst_src st_src 0 0
rst st_src st_short 50

xdut vinp vinn vrefp vrefn vcm vcmi ibias clk en st_short dout vdda vssa vddd vssd caudsm
cdout dout vssd 20f

.tran 1n 10.2u
.options klu

.control
set num_threads=1
save v(dout) v(clk) v(en)
run

* cycle k starts at the k-th clock rise after en; sample dout 25 ns into it
let t0 = 2*62.5e-9
let ones = 0
let k = 32
while k < 160
  let ts = t0 + k*62.5e-9 + 25e-9
  meas tran dk find v(dout) at=$&ts
  if dk > 0.5*v(en)[length(v(en))-1]
    let ones = ones + 1
  end
  let k = k + 1
end
let ones_density = ones/128
echo "ones_count = $&ones"
echo "ones_density = $&ones_density"
.endc
.end
