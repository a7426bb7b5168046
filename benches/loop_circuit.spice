* loop-gain fixture: both integrators, DAC, comparator and bias, switches held in one phase

.include loop_core.spice

* the held levels drive the switches through 50 ohm; D held high
rp1 p1_src p1 50
rp1b p1b_src p1b 50
rp1e p1e_src p1e 50
rp1eb p1eb_src p1eb 50
rp1v p1v_src p1v 50
rp1vb p1vb_src p1vb 50
rp2 p2_src p2 50
rp2b p2b_src p2b 50
rp2e p2e_src p2e 50
rp2eb p2eb_src p2eb 50
vdsel dsel 0 {vdd}
vdselb dselb 0 0
