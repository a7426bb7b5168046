First integrator settling on the loop's own steps, whole modulator
.include ../spice/caudsm_int1_wl.spice
.include ../spice/caudsm_int2_wl.spice
.include ../spice/caudsm.spice
.include fixture.spice

.param vin_diff=0.855 tclk=62.5n ten=10n ythr=0.75

* DC input through 500 ohm a side, applied in the last phase 2 of the common-mode reset
binp inp_src 0 v = '0.9 + (time < 11.75*tclk ? 0 : {vin_diff}/2)'
rinp inp_src vinp 500
binn inn_src 0 v = '0.9 - (time < 11.75*tclk ? 0 : {vin_diff}/2)'
rinn inn_src vinn 500

* Clock through 50 ohm. It is held low from the first phase 2 after the reset whose output has
* passed ythr 21 to 24 ns into the phase, which stretches that phase to give the final value:
* which loop cycle takes the largest step depends on the first decisions after the reset, so the
* bench cannot name it.
vclk_raw clk_raw 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
bmon mon 0 v = '(time > 12.5*tclk) && (time - floor(time/tclk)*tclk > 0.5*tclk + 21n)
+ && (time - floor(time/tclk)*tclk < 0.5*tclk + 24n) && (abs(v(xdut.y1p) - v(xdut.y1n)) > {ythr}) ? 1 : 0'
bhold 0 hold i = 'v(mon) > 0.5 && v(hold) < 1 ? 1m : 0'
chold hold 0 1p
rhold hold 0 1e12
bclk clk_src 0 v = 'v(hold) > 0.5 ? 0 : v(clk_raw)'
rclk clk_src clk 50

ven_src en_src 0 pwl(0 0 {ten} 0 {ten+0.3n} {vdd})
ren en_src en 50
vst_src st_src 0 0
rst st_src st_short 50

xdut vinp vinn vrefp vrefn vcm vcmi ibias clk en st_short dout vdda vssa vddd vssd caudsm
cdout dout vssd 20f

.options klu
.control
set num_threads=1
foreach vin 0.855 -0.855
  alterparam vin_diff=$vin
  reset
  save v(supply) v(xdut.y1p) v(xdut.y1n) v(xdut.p2) v(xdut.rst) v(hold)
  tran 0.1n 2u 0 0.25n
  let half = 0.5*v(supply)[0]
  let yd = v(xdut.y1p) - v(xdut.y1n)

  * the stretched phase: its start, step and final value
  let t_hold = 0
  let t_start = 1
  let p2_final = 0
  meas tran t_rst when v(xdut.rst)=$&half fall=1
  meas tran t_hold when v(hold)=0.5 rise=1
  meas tran t_start when v(xdut.p2)=$&half rise=LAST
  let tpre = t_start - 0.5n
  let t25 = t_start + 25n
  let tfin = t_start + 190n
  meas tran y_start find yd at=$&tpre
  meas tran y_25 find yd at=$&t25
  meas tran y_final find yd at=$&tfin
  meas tran p2_final find v(xdut.p2) at=$&tfin
  let step = y_final - y_start
  let error = 100*abs(y_25 - y_final)/abs(step)
  let cycle = floor((t_start - t_rst)/62.5n)

  * check that the hold came inside that phase and kept it, and that the step was a large one
  let held = (t_hold gt t_start) and (t_hold lt t25) and (p2_final gt half)
  if (held eq 0) or (abs(step) lt 0.3)
    echo "settle_loop: vin $vin gave no stretched phase with a large step"
    let error = 999
  end
  echo "vin $vin: loop cycle $&cycle, y1 from $&y_start to $&y_final V, error $&error %"
  if $vin gt 0
    set error_pos = "$&error"
    set step_pos = "$&step"
    set end_pos = "$&y_final"
    set cycle_pos = "$&cycle"
    set start_pos = "$&t_start"
  else
    set error_neg = "$&error"
    set step_neg = "$&step"
    set end_neg = "$&y_final"
    set cycle_neg = "$&cycle"
    set start_neg = "$&t_start"
  end
end

let error_pct = $error_pos
if $error_neg gt error_pct
  let error_pct = $error_neg
end
echo "error_pct = $&error_pct"
echo "error_pos_pct = $error_pos"
echo "error_neg_pct = $error_neg"
echo "step_pos_v = $step_pos"
echo "step_neg_v = $step_neg"
echo "end_pos_v = $end_pos"
echo "end_neg_v = $end_neg"
echo "cycle_pos = $cycle_pos"
echo "cycle_neg = $cycle_neg"
echo "start_pos_s = $start_pos"
echo "start_neg_s = $start_neg"
.endc
.end
