comparator timing, decisions, kickback and supply

* supplies
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
vvddd vddd_src 0 {vdd}
rvddd vddd_src vddd 1

* clock, 50 % of the rise at 31.25 ns + k * 62.5 ns
vclk clk_src 0 pulse(0 {vdd} 31.1n 0.3n 0.3n 30.95n 62.5n)
rclk clk_src clk 50

* input sequence, one value per cycle, stepped 2 ns after each clock fall
* cycles 0 to 10 alternate in sign, cycles 11 to 41 climb from -30 mV to +30 mV in 2 mV steps
vdiff diff 0 pwl(
+ 0n -600m 64.5n -600m 65.5n 1m 127n 1m 128n -1m 189.5n -1m 190.5n 600m
+ 252n 600m 253n -600m 314.5n -600m 315.5n 1m 377n 1m 378n -10m 439.5n -10m
+ 440.5n 10m 502n 10m 503n -10m 564.5n -10m 565.5n 10m 627n 10m 628n -1m
+ 689.5n -1m 690.5n -30m 752n -30m 753n -28m 814.5n -28m 815.5n -26m
+ 877n -26m 878n -24m 939.5n -24m 940.5n -22m 1002n -22m 1003n -20m
+ 1064.5n -20m 1065.5n -18m 1127n -18m 1128n -16m 1189.5n -16m 1190.5n -14m
+ 1252n -14m 1253n -12m 1314.5n -12m 1315.5n -10m 1377n -10m 1378n -8m
+ 1439.5n -8m 1440.5n -6m 1502n -6m 1503n -4m 1564.5n -4m 1565.5n -2m
+ 1627n -2m 1628n 0m 1689.5n 0m 1690.5n 2m 1752n 2m 1753n 4m 1814.5n 4m
+ 1815.5n 6m 1877n 6m 1878n 8m 1939.5n 8m 1940.5n 10m 2002n 10m 2003n 12m
+ 2064.5n 12m 2065.5n 14m 2127n 14m 2128n 16m 2189.5n 16m 2190.5n 18m
+ 2252n 18m 2253n 20m 2314.5n 20m 2315.5n 22m 2377n 22m 2378n 24m 2439.5n 24m
+ 2440.5n 26m 2502n 26m 2503n 28m 2564.5n 28m 2565.5n 30m)
vcm cm 0 pwl(0n 0.9 377n 0.9 378n 0.7 502n 0.7 503n 1.1 627n 1.1 628n 0.9)
bsrcp srcp 0 v = v(cm) + v(diff) / 2
bsrcn srcn 0 v = v(cm) - v(diff) / 2

* second integrator's output impedance and capacitors
rinp srcp inp 5k
cinp inp 0 300f
rinn srcn inn 5k
cinn inn 0 300f

* comparator with DAC gating and pin loads
xdut inp inn clk d db dout vdda 0 vddd 0 caudsm_cmp
cd d 0 20f
cdb db 0 20f
cdout dout 0 20f

.control
set num_threads=1

* Tighten reltol to 1e-4, because at the default 1e-3 solver error flips
* 0.2 mV decisions at ff_cold.
option reltol=1e-4

* Keep the step at 50 ps so that every clock edge lies on its grid. A 20 ps
* step stopped with "timestep too small" at a clock fall at three corners.
save clk d db dout inp inn srcp srcn vdda_src vvdda#branch vvddd#branch
tran 50p 2660n

meas tran vsup find v(vdda_src) at=1n
let half = vsup / 2
let period = 62.5e-9

* check every decision at mid phase 1 and at the end of phase 2
echo "checking decisions"
let errors = 0
let k = 0
while k < 11
  let expect = k - 2 * floor(k / 2)
  let tmid = 51.25e-9 + period * k
  let tend = 91.5e-9 + period * k
  meas tran vd1 find v(d) at=$&tmid
  meas tran vb1 find v(db) at=$&tmid
  meas tran vd2 find v(d) at=$&tend
  meas tran vb2 find v(db) at=$&tend
  meas tran vo2 find v(dout) at=$&tend
  let wrong = (vd1 gt half) ne expect
  let wrong = wrong or ((vb1 gt half) eq expect)
  let wrong = wrong or ((vd2 gt half) ne expect)
  let wrong = wrong or ((vb2 gt half) eq expect)
  let wrong = wrong or ((vo2 gt half) ne expect)
  if wrong
    echo "cycle $&k wrong: d $&vd1 $&vd2, db $&vb1 $&vb2, dout $&vo2"
  end
  let errors = errors + wrong
  let k = k + 1
end

* time every decision from the clock's 50 % rise, d or db whichever is later
* Every cycle from 1 on flips the decision, so d, db and dout each cross once.
echo "timing decisions"
let worst_1mv = 0
let worst_dout = 0
let k = 1
while k < 11
  let expect = k - 2 * floor(k / 2)
  let tfrom = 29.25e-9 + period * k
  let tclk = -1
  let td = -1
  let tdb = -1
  let tdout = -1
  meas tran tclk when v(clk)=$&half rise=1 td=$&tfrom
  if expect
    meas tran td when v(d)=$&half rise=1 td=$&tfrom
    meas tran tdb when v(db)=$&half fall=1 td=$&tfrom
    meas tran tdout when v(dout)=$&half rise=1 td=$&tfrom
  else
    meas tran td when v(d)=$&half fall=1 td=$&tfrom
    meas tran tdb when v(db)=$&half rise=1 td=$&tfrom
    meas tran tdout when v(dout)=$&half fall=1 td=$&tfrom
  end
  let late = (td gt tdb) * td + (td le tdb) * tdb
  let delay = late - tclk
  let delay_dout = tdout - tclk
  if (tclk lt tfrom) or (td lt tfrom) or (tdb lt tfrom) or (tdout lt tfrom) or (delay_dout gt 29e-9)
    echo "cycle $&k: a crossing is missing from phase 1"
    let delay = 1
    let delay_dout = 1
  end
  echo "cycle $&k: decision $&delay s, dout $&delay_dout s"

  * count a bounce back across 50 % before the next clock rise as an error
  let tnext = tfrom + period
  let tsettle = td + 0.2e-9
  let tbsettle = tdb + 0.2e-9
  if delay lt 29e-9
    if expect
      meas tran dlow min v(d) from=$&tsettle to=$&tnext
      meas tran dbhigh max v(db) from=$&tbsettle to=$&tnext
      let bounce = (dlow lt half) or (dbhigh gt half)
    else
      meas tran dhigh max v(d) from=$&tsettle to=$&tnext
      meas tran dblow min v(db) from=$&tbsettle to=$&tnext
      let bounce = (dhigh gt half) or (dblow lt half)
    end
    if bounce
      echo "cycle $&k: d or db bounced"
    end
    let errors = errors + bounce
  end
  if (k eq 1) or (k eq 2) or (k eq 5) or (k eq 10)
    if delay gt worst_1mv
      let worst_1mv = delay
    end
  end
  if delay_dout gt worst_dout
    let worst_dout = delay_dout
  end
  let k = k + 1
end
let decision_ns = worst_1mv * 1e9
let clk_to_dout_ns = worst_dout * 1e9

* measure the kickback left 15 ns after each clock rise
echo "measuring kickback"
let kick_p = abs(v(inp) - v(srcp))
let kick_n = abs(v(inn) - v(srcn))
let worst_kick = 0
let worst_peak = 0
let k = 0
while k < 11
  let tlate = 46.25e-9 + period * k
  let tfrom = 30e-9 + period * k
  meas tran kp find kick_p at=$&tlate
  meas tran kn find kick_n at=$&tlate
  meas tran pp max kick_p from=$&tfrom to=$&tlate
  meas tran pn max kick_n from=$&tfrom to=$&tlate
  let worst_kick = max(worst_kick, max(kp, kn))
  let worst_peak = max(worst_peak, max(pp, pn))
  let k = k + 1
end
let kickback_mv = worst_kick * 1e3
let kickback_peak_mv = worst_peak * 1e3

* average both supplies over the two 1 mV cycles
echo "measuring supply current"
meas tran ia avg vvdda#branch from=91.75n to=216.75n
meas tran id avg vvddd#branch from=91.75n to=216.75n
let supply_ua = -(ia + id) * 1e6

* find where the staircase flips the decision, to the middle of its 2 mV step
echo "finding the offset"
let offset = 31e-3
let found = 0
let k = 11
while k < 42
  let tmid = 51.25e-9 + period * k
  meas tran vd1 find v(d) at=$&tmid
  if (found eq 0) and (vd1 gt half)
    let offset = -30e-3 + 2e-3 * (k - 11) - 1e-3
    let found = 1
  end
  let k = k + 1
end
let offset_mv = offset * 1e3

echo "decision_ns = $&decision_ns"
echo "clk_to_dout_ns = $&clk_to_dout_ns"
echo "decision_errors = $&errors"
echo "kickback_mv = $&kickback_mv"
echo "kickback_peak_mv = $&kickback_peak_mv"
echo "supply_ua = $&supply_ua"
echo "offset_mv = $&offset_mv"
.endc

.end
