Model parameters: phase times, DAC step on Cs1 and dout delay
.include ../benches/fixture.spice

* Cs1 and C2b a side, from the netlist's MIM area
.param cs1_load=100f c2b_load=50f
.param tclk=62.5n
ven en 0 {vdd}
vst st 0 0

* clock high from the start; it falls at 31.25 ns and rises at k times 62.5 ns
vclk_src clk_src 0 pulse({vdd} 0 {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_src clk 50
xclk clk en st p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vddd vssd caudsm_clkgen

* Comparator on p1 as in the top cell, its input +20 mV at the rises at 62.5 and 187.5 ns and
* -20 mV at 125 ns, changing in phase 2. Its decisions drive the DAC onto Cs1 and C2b, whose top
* plates stand on vcmi.
vcmp_diff cmp_diff 0 pwl(0 20m 110n 20m 110.5n -20m 172.5n -20m 173n 20m)
bcmp_p cmp_p 0 v = 0.7 + v(cmp_diff)/2
bcmp_n cmp_n 0 v = 0.7 - v(cmp_diff)/2
xcmp cmp_p cmp_n p1 d db dout vdda vssa vddd vssd caudsm_cmp
cdout dout vssd 20f
xdac d db p2 p2b vrefp vrefn cs1bp cs1bn c2bp c2bn vddd vssd vdda vssa caudsm_dac
ccs1p cs1bp vcmi {cs1_load}
ccs1n cs1bn vcmi {cs1_load}
cc2bp c2bp vcmi {c2b_load}
cc2bn c2bn vcmi {c2b_load}

* wire loads of the top cell on the clock, decision and DAC lines
cwc1p cs1bp vssa 10f
cwc1n cs1bn vssa 10f
cwc2p c2bp vssa 10f
cwc2n c2bn vssa 10f
cwd d vssd 10f
cwdb db vssd 10f
cwp1 p1 vssd 40f
cwp1b p1b vssd 40f
cwp1e p1e vssd 30f
cwp1eb p1eb vssd 30f
cwp2 p2 vssd 40f
cwp2b p2b vssd 40f
cwp2e p2e vssd 30f
cwp2eb p2eb vssd 30f
cwp1v p1v vssd 15f
cwp1vb p1vb vssd 15f
cwp1s p1s vssd 15f
cwp1sb p1sb vssd 15f

.control
set num_threads=1

* three clock cycles
save v(supply) v(p1) v(p1e) v(p2) v(p2e) v(dout) v(cs1bp) v(cs1bn)
tran 0.1n 205n 0 5n
let half = 0.5*v(supply)[0]
* Phase times of the third cycle. Integration runs from the later of p2 and p2e rising to p2e
* falling, which opens the top plates; sampling likewise on p1 and p1e.
let p1_up = -1
let p1e_up = -1
let p1e_down = -1
let p2_up = -1
let p2e_up = -1
let p2e_down = -1
meas tran p1_up when v(p1)=$&half rise=1 from=125n
meas tran p1e_up when v(p1e)=$&half rise=1 from=125n
meas tran p1e_down when v(p1e)=$&half fall=1 from=125n
meas tran p2_up when v(p2)=$&half rise=1 from=125n
meas tran p2e_up when v(p2e)=$&half rise=1 from=125n
meas tran p2e_down when v(p2e)=$&half fall=1 from=$&p2e_up
let times_ok = (p1_up gt 0) and (p1e_up gt 0) and (p1e_down gt 0) and (p2_up gt 0) and (p2e_up gt 0) and (p2e_down gt 0)
let p1_on = p1_up*(p1_up ge p1e_up) + p1e_up*(p1_up lt p1e_up)
let p2_on = p2_up*(p2_up ge p2e_up) + p2e_up*(p2_up lt p2e_up)
let t_sample_ns = 1e9*(p1e_down - p1_on)
let t_integrate_ns = 1e9*(p2e_down - p2_on)

* DAC step on Cs1's bottom plates as the top plates open, after the decisions at 62.5 ns (D = 1)
* and 125 ns (D = 0)
let dac_high = -9
let dac_low = 9
let t_open2 = -1
let t_open3 = -1
meas tran t_open2 when v(p2e)=$&half fall=1 from=100n
meas tran t_open3 when v(p2e)=$&half fall=1 from=160n
let dac = v(cs1bp) - v(cs1bn)
meas tran dac_high find dac at=$&t_open2
meas tran dac_low find dac at=$&t_open3
let dac_ok = (t_open2 gt 0) and (t_open3 gt 0) and (dac_high gt 0.5) and (dac_low lt -0.5)
let vref_v = (dac_high - dac_low)/2

* dout from the clock rise, falling at 125 ns and rising at 187.5 ns; the later one is the delay
let dout_fall = -1
let dout_rise = -1
meas tran dout_fall when v(dout)=$&half fall=1 from=125n
meas tran dout_rise when v(dout)=$&half rise=1 from=187.5n
let dout_ok = (dout_fall gt 125n) and (dout_fall lt 156n) and (dout_rise gt 187.5n) and (dout_rise lt 205n)
let dout_fall_ns = 1e9*(dout_fall - 125n)
let dout_rise_ns = 1e9*(dout_rise - 187.5n)
let dout_delay_ns = dout_fall_ns*(dout_fall_ns ge dout_rise_ns) + dout_rise_ns*(dout_fall_ns lt dout_rise_ns)

let timing_ok = times_ok and dac_ok and dout_ok
echo "timing_ok = $&timing_ok"
echo "t_sample_ns = $&t_sample_ns"
echo "t_integrate_ns = $&t_integrate_ns"
echo "vref_v = $&vref_v"
echo "dout_fall_ns = $&dout_fall_ns"
echo "dout_rise_ns = $&dout_rise_ns"
echo "dout_delay_ns = $&dout_delay_ns"
.endc
.end
