* caudsm_clkgen timing

* feed the supply through 1 ohm
vsupply vsupply 0 {vdd}
rsupply vsupply vddd 1

* drive clk through 50 ohm, cycle k crosses 50 % at 5.1 ns + k * 62.5 ns
vclock clock_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 31.05n 62.5n)
rclock clock_source clk 50

* enable a partial count of 2 edges, clear it across one edge, run the full count
* and clear again at the end. Every en edge falls between clock edges.
ven en_source 0 pwl(0 0 25.3n 0 25.6n {vdd} 175.3n {vdd} 175.6n 0 232.8n 0 233.1n {vdd} 1300.3n {vdd} 1300.6n 0)
ren en_source en 50

* raise st_short in phase 2 of cycle 17
vshort short_source 0 pwl(0 0 1107.5n 0 1107.8n {vdd})
rshort short_source st_short 50

xdut clk en st_short p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vddd 0 caudsm_clkgen

* load the outputs with switch gates and wire
cp1 p1 0 200f
cp1b p1b 0 200f
cp1e p1e 0 100f
cp1eb p1eb 0 100f
cp2 p2 0 150f
cp2b p2b 0 150f
cp2e p2e 0 100f
cp2eb p2eb 0 100f
cp1v p1v 0 50f
cp1vb p1vb 0 50f
cp1s p1s 0 50f
cp1sb p1sb 0 50f
crst rst 0 150f
crstb rstb 0 150f

* Tighten the truncation error: at the default, edge times move by up to 0.1 ns
* with the step limit.
.option trtol=1

.control
set num_threads=1
save clk en st_short vddd i(vsupply) p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb
tran 1n 1310n

let period = 62.5e-9
meas tran supply_volts find v(vddd) at=20n
let half = supply_volts / 2
let low10 = supply_volts * 0.1
let high90 = supply_volts * 0.9
let missing = 0

* start every worst case out of range
let nonoverlap_12 = 1
let nonoverlap_21 = 1
let nonoverlap_max = 0
let lead1 = 1
let lead2 = 1
let lead_max = 0
let p1_high = 1
let p2_high = 1
let clk_to_p1 = 0
let skew = 0
let edge_max = 0
let p2_rise_previous = -1
let early_lag = -1
let select_offset = 0

* measure running cycles 16 to 19 (p1v toggles in the first two, p1s in the last two)
echo "measuring running cycles 16 to 19"
let cycle = 16
while cycle < 20
  let start = 4.1e-9 + cycle * period
  let stop = start + 12e-9
  let mid = start + 31.25e-9
  let mid_stop = mid + 12e-9
  let cycle_end = start + period

  * pick the sampling phase that toggles
  meas tran select_level find v(st_short) at=$&start
  if select_level > half
    set selected = p1s
    set selected_b = p1sb
  else
    set selected = p1v
    set selected_b = p1vb
  end

  * find the clock edges at the pin
  let t_clk_rise = -1
  let t_clk_fall = -1
  meas tran t_clk_rise when v(clk)=$&half rise=1 td=$&start
  meas tran t_clk_fall when v(clk)=$&half fall=1 td=$&mid
  if t_clk_rise < start | t_clk_fall < mid
    let missing = missing + 1
  end

  * time phase 2 ending and phase 1 starting after clk rise
  let last_2 = 0
  let first_1 = 1
  foreach signal p2 p2e
    let t_edge = -1
    meas tran t_edge when v($signal)=$&half fall=1 td=$&start
    if t_edge > start & t_edge < stop
      if t_edge > last_2
        let last_2 = t_edge
      end
    else
      let missing = missing + 1
    end
  end
  foreach signal p1 p1e $selected
    let t_edge = -1
    meas tran t_edge when v($signal)=$&half rise=1 td=$&start
    if t_edge > start & t_edge < stop
      if t_edge < first_1
        let first_1 = t_edge
      end
    else
      let missing = missing + 1
    end
  end
  let gap = first_1 - last_2
  if gap < nonoverlap_21
    let nonoverlap_21 = gap
  end
  if gap > nonoverlap_max
    let nonoverlap_max = gap
  end

  * time phase 1 ending and phase 2 starting after clk fall
  let last_1 = 0
  let first_2 = 1
  foreach signal p1 $selected
    let t_edge = -1
    meas tran t_edge when v($signal)=$&half fall=1 td=$&mid
    if t_edge > mid & t_edge < mid_stop
      if t_edge > last_1
        let last_1 = t_edge
      end
    else
      let missing = missing + 1
    end
  end
  foreach signal p2 p2e
    let t_edge = -1
    meas tran t_edge when v($signal)=$&half rise=1 td=$&mid
    if t_edge > mid & t_edge < mid_stop
      if t_edge < first_2
        let first_2 = t_edge
      end
    else
      let missing = missing + 1
    end
  end
  let gap = first_2 - last_1
  if gap < nonoverlap_12
    let nonoverlap_12 = gap
  end
  if gap > nonoverlap_max
    let nonoverlap_max = gap
  end

  * take the early-phase leads, high times and clk to p1
  let t_p1_rise = -1
  let t_p1_fall = -1
  let t_p1e_fall = -1
  let t_p2_rise = -1
  let t_p2_fall = -1
  let t_p2e_fall = -1
  meas tran t_p1_rise when v(p1)=$&half rise=1 td=$&start
  meas tran t_p1_fall when v(p1)=$&half fall=1 td=$&mid
  meas tran t_p1e_fall when v(p1e)=$&half fall=1 td=$&mid
  meas tran t_p2_rise when v(p2)=$&half rise=1 td=$&mid
  meas tran t_p2_fall when v(p2)=$&half fall=1 td=$&start
  meas tran t_p2e_fall when v(p2e)=$&half fall=1 td=$&start
  let lead = t_p1_fall - t_p1e_fall
  if lead < lead1
    let lead1 = lead
  end
  if lead > lead_max
    let lead_max = lead
  end
  let lead = t_p2_fall - t_p2e_fall
  if lead < lead2
    let lead2 = lead
  end
  if lead > lead_max
    let lead_max = lead
  end
  let high_time = t_p1_fall - t_p1_rise
  if high_time < p1_high
    let p1_high = high_time
  end
  let high_time = t_p2_fall - p2_rise_previous
  if p2_rise_previous > 0 & high_time < p2_high
    let p2_high = high_time
  end
  let p2_rise_previous = t_p2_rise
  let delay = t_p1_rise - t_clk_rise
  if delay > clk_to_p1
    let clk_to_p1 = delay
  end

  * check that early phases rise no later than their phases
  let t_p1e_rise = -1
  let t_p2e_rise = -1
  meas tran t_p1e_rise when v(p1e)=$&half rise=1 td=$&start
  meas tran t_p2e_rise when v(p2e)=$&half rise=1 td=$&mid
  let lag = t_p1e_rise - t_p1_rise
  if lag > early_lag
    let early_lag = lag
  end
  let lag = t_p2e_rise - t_p2_rise
  if lag > early_lag
    let early_lag = lag
  end

  * compare the selected sampling phase with p1
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v($selected)=$&half rise=1 td=$&start
  meas tran t_fall when v($selected)=$&half fall=1 td=$&mid
  let offset = abs(t_rise - t_p1_rise)
  if offset > select_offset
    let select_offset = offset
  end
  let offset = abs(t_fall - t_p1_fall)
  if offset > select_offset
    let select_offset = offset
  end

  * time where complements cross their true signals
  foreach signal p1 p1e p2 p2e $selected
    let t_rise = -1
    let t_fall = -1
    let t_rise_b = -1
    let t_fall_b = -1
    meas tran t_rise when v($signal)=$&half rise=1 td=$&start
    meas tran t_fall when v($signal)=$&half fall=1 td=$&start
    meas tran t_rise_b when v({$signal}b)=$&half rise=1 td=$&start
    meas tran t_fall_b when v({$signal}b)=$&half fall=1 td=$&start
    let offset = abs(t_rise - t_fall_b)
    if offset > skew
      let skew = offset
    end
    let offset = abs(t_fall - t_rise_b)
    if offset > skew
      let skew = offset
    end
  end

  * take output edges, 10 to 90 %
  foreach signal p1 p1b p1e p1eb p2 p2b p2e p2eb $selected $selected_b
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise trig v($signal) val=$&low10 rise=1 td=$&start targ v($signal) val=$&high90 rise=1 td=$&start
    meas tran t_fall trig v($signal) val=$&high90 fall=1 td=$&start targ v($signal) val=$&low10 fall=1 td=$&start
    if t_rise < 0 | t_fall < 0
      let missing = missing + 1
    end
    if t_rise > edge_max
      let edge_max = t_rise
    end
    if t_fall > edge_max
      let edge_max = t_fall
    end
  end

  let cycle = cycle + 1
end

* count clk edges from the last rise of en to the fall of rst
echo "measuring the reset count"
let t_en_rise = -1
let t_en_fall = -1
let t_en_rise_2 = -1
let t_rst_fall = -1
let t_rst_rise = -1
let t_en_fall_2 = -1
meas tran t_en_rise when v(en)=$&half rise=1
meas tran t_en_fall when v(en)=$&half fall=1
meas tran t_en_rise_2 when v(en)=$&half rise=2
meas tran t_en_fall_2 when v(en)=$&half fall=2
meas tran t_rst_fall when v(rst)=$&half fall=1
meas tran t_rst_rise when v(rst)=$&half rise=1
let rst_cycles = 0
let t_last_edge = 0
let edge = 1
while edge < 21
  let t_edge = -1
  meas tran t_edge when v(clk)=$&half rise=$&edge
  if t_edge > t_en_rise_2 & t_edge < t_rst_fall
    let rst_cycles = rst_cycles + 1
    let t_last_edge = t_edge
  end
  let edge = edge + 1
end
if t_rst_fall < t_en_rise_2
  let rst_cycles = 0
end

* check that rst is high while en is low (3 ns allowed for the clear) and low while running
let rst_while_en_low = 0
let rst_low_running = 0
let clear_start = t_en_fall + 3e-9
let run_start = t_rst_fall + 3e-9
meas tran rst_min_first min v(rst) from=1n to=$&t_en_rise
meas tran rst_min_second min v(rst) from=$&clear_start to=$&t_en_rise_2
meas tran rst_max_running max v(rst) from=$&run_start to=$&t_en_fall_2
if rst_min_first > high90 & rst_min_second > high90
  let rst_while_en_low = 1
end
if rst_max_running < low10
  let rst_low_running = 1
end

* time the rst and rstb edges
let t_rst_fall_previous = t_rst_fall - 5e-9
let t_rst_rise_previous = t_rst_rise - 5e-9
let t_fall = -1
let t_rise = -1
let t_rise_b = -1
let t_fall_b = -1
meas tran t_rise_b when v(rstb)=$&half rise=1 td=$&t_rst_fall_previous
meas tran t_fall_b when v(rstb)=$&half fall=1 td=$&t_rst_rise_previous
let offset = abs(t_rise_b - t_rst_fall)
if offset > skew
  let skew = offset
end
let offset = abs(t_fall_b - t_rst_rise)
if offset > skew
  let skew = offset
end
meas tran t_fall trig v(rst) val=$&high90 fall=1 td=$&t_rst_fall_previous targ v(rst) val=$&low10 fall=1 td=$&t_rst_fall_previous
meas tran t_rise trig v(rstb) val=$&low10 rise=1 td=$&t_rst_fall_previous targ v(rstb) val=$&high90 rise=1 td=$&t_rst_fall_previous
if t_rise < 0 | t_fall < 0
  let missing = missing + 1
end
if t_fall > edge_max
  let edge_max = t_fall
end
if t_rise > edge_max
  let edge_max = t_rise
end

* average the supply current over the four running periods
let from_time = 5.1e-9 + 16 * period
let to_time = 5.1e-9 + 20 * period
meas tran supply_average avg i(vsupply) from=$&from_time to=$&to_time

let nonoverlap_12_ns = nonoverlap_12 * 1e9
let nonoverlap_21_ns = nonoverlap_21 * 1e9
let nonoverlap_max_ns = nonoverlap_max * 1e9
let lead1_ns = lead1 * 1e9
let lead2_ns = lead2 * 1e9
let lead_max_ns = lead_max * 1e9
let p1_high_ns = p1_high * 1e9
let p2_high_ns = p2_high * 1e9
let clk_to_p1_ns = clk_to_p1 * 1e9
let complement_skew_ns = skew * 1e9
let edge_max_ns = edge_max * 1e9
let supply_ua = -supply_average * 1e6
let early_rise_lag_ns = early_lag * 1e9
let select_offset_ns = select_offset * 1e9
let rst_delay_ns = (t_rst_fall - t_last_edge) * 1e9
echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
echo "nonoverlap_21_ns = $&nonoverlap_21_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "lead1_ns = $&lead1_ns"
echo "lead2_ns = $&lead2_ns"
echo "lead_max_ns = $&lead_max_ns"
echo "p1_high_ns = $&p1_high_ns"
echo "p2_high_ns = $&p2_high_ns"
echo "clk_to_p1_ns = $&clk_to_p1_ns"
echo "early_rise_lag_ns = $&early_rise_lag_ns"
echo "select_offset_ns = $&select_offset_ns"
echo "complement_skew_ns = $&complement_skew_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "rst_cycles = $&rst_cycles"
echo "rst_delay_ns = $&rst_delay_ns"
echo "rst_while_en_low = $&rst_while_en_low"
echo "rst_low_running = $&rst_low_running"
echo "supply_ua = $&supply_ua"
echo "missing_edges = $&missing"
.endc

.end
