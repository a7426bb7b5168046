# caudsm

caudsm is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator on
SKY130. It digitises the inductor-current sense signal of a DC-DC converter for the converter's
digital control loop: 16 MHz clock, 250 kHz band (OSR 32), +-0.9 V differential full scale around
0.9 V, 1.62 to 1.98 V supply, -40 to 125 C. Its signal latency is two clock cycles (125 ns), so it
disappears inside the regulator's loop where a slow converter would cap the response to a load
step.

The loop is the delayed two-integrator form with NTF = (1 - z^-1)^2. The first integrator takes
1/4 of the input and of the DAC, the second 1/2 of the first integrator's output and 1/4 of the
DAC. Both integrators are bottom-plate sampled on folded-cascode OTAs with switched-capacitor
common-mode feedback, a fixed sense capacitor from each output to the sink gates with two refresh
pairs that take turns. The sampling and integrating capacitors and OTA1's current are chosen by
an optimiser that minimises the worst time constant tau = C_load/(beta Gm) of each clock phase
(after Abcarius, "High-Speed/Low-Cost Delta-Sigma Modulation Techniques for Analog-to-Digital
Conversion", McGill University, 1998, section 3.3.1), under a crossover bound that keeps each
loop's phase margin.

```
            vinp/vinn                    y1p/y1n                    y2p/y2n
               |                            |                          |
   +-----------v-----------+    +-----------v-----------+    +---------v---------+
   | caudsm_int1           |    | caudsm_int2           |    | caudsm_cmp        |
   | Cs1 = Cint1/4, OTA1,  |--->| C2a = Cint2/2,        |--->| StrongARM, NAND   |---> dout
   | SC CMFB, TG switches  |    | C2b = Cint2/4, OTA2   |    | SR latch, buffer  |
   +-----------^-----------+    +-----------^-----------+    +---------+---------+
               | cs1bp/cs1bn                | c2bp/c2bn                 | d, db
   +-----------+----------------------------+-----------+              |
   | caudsm_dac: vrefp or vrefn by D in phase 2         |<-------------+
   +----------------------------------------------------+
   caudsm_clkgen: clk -> p1, p1e, p2, p2e (+ complements), p1v/p1s by st_short, 12-cycle CM reset
   caudsm_bias: ibias diode, one leg for each bias line, replica for the CMFB reference, en gating
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the operating conditions,
the self-test, the model's parameters and the plots. The first integrator is drawn (`layout/`)
and signed off from its extracted netlist: every row below that involves int1 simulates the
capacitance-only extraction of the layout that signoff makes, with the parallel fingers of each
device joined into one (`make extraction`, design notes "Joined fingers in int1's extraction"),
and the other five cells are schematics with junction areas and the estimated wires of the top
cell. signoff labels such a row "met on the schematic", because not every cell of its bench is
drawn. Model rows run the real-number model with block parameters simulated in the same run, and
the self-test rows run the whole modulator with the controller's RTL in ngspice through d_cosim.
The figures were made by the sign-off runs inside `make test` in a clean clone of commit 0295502,
from the spec check of signoff/caudsm.toml, which ended `SIGNOFF OPEN` with sndr alone failing,
on the pending list. A range gives the spread over the mismatch samples, and the rows from
selftest_density on are the project's own. The density counts are known to about one decision
(design notes, "Step control of the long transients"). int1_settle_loop is the first
integrator's settling on the loop's own largest steps in the whole modulator, with the top
cell's wires and the comparator: a DC input of +0.855 or -0.855 V from the end of the
common-mode reset, read on the first integrating phase whose step ends beyond 0.75 V
differential.

| row | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| power | at most 9 mW | 0.646 |  |  |  | extracted int1, other cells schematic |
| int1_settle | at most 0.2 % | 0.0124 | 0.0143 | 0.0194 | 0.0109 | extracted int1 |
| int1_settle_stretch | at most 0.05 %, stretch | 0.0124 | 0.0143 | 0.0194 | 0.0109 | extracted int1 |
| ota1_ph1_gain | at least 60 dB | 63.96 | 61.73 | 61.96 | 64.88 | extracted int1 |
| ota1_ph1_pm | at least 60 deg | 71.3 | 75.0 | 73.0 | 68.8 | extracted int1 |
| ota1_ph1_cm_pm | at least 60 deg | 86.5 | 85.8 | 84.6 | 88.1 | extracted int1 |
| ota1_ph2_gain | at least 60 dB | 63.99 | 61.47 | 62.0 | 64.93 | extracted int1 |
| ota1_ph2_pm | at least 60 deg | 74.0 | 78.4 | 77.0 | 71.1 | extracted int1 |
| ota1_ph2_cm_pm | at least 60 deg | 85.8 | 84.5 | 84.8 | 87.5 | extracted int1 |
| ota2_ph1_gain | at least 60 dB | 63.99 | 62.21 | 62.58 | 64.15 | schematic int2, extracted int1 beside it |
| ota2_ph1_pm | at least 60 deg | 79.7 | 81.5 | 80.1 | 78.4 | schematic int2, extracted int1 beside it |
| ota2_ph1_cm_pm | at least 60 deg | 77.4 | 76.7 | 75.4 | 77.8 | schematic int2, extracted int1 beside it |
| ota2_ph2_gain | at least 60 dB | 63.99 | 61.89 | 62.57 | 64.14 | schematic int2, extracted int1 beside it |
| ota2_ph2_pm | at least 60 deg | 86.7 | 89.4 | 89.9 | 85.1 | schematic int2, extracted int1 beside it |
| ota2_ph2_cm_pm | at least 60 deg | 80.9 | 82.0 | 81.3 | 80.3 | schematic int2, extracted int1 beside it |
| int1_startup | at most 20 mV | 2.17 | 2.88 | 2.46 | 6.15 | extracted int1 |
| int2_startup | at most 20 mV | 0.743 | 1.49 | 1.83 | 1.57 | schematic int2, extracted int1 beside it |
| density_tt | 0.72 to 0.78 | 0.75 |  |  |  | extracted int1, other cells schematic |
| density | 0.72 to 0.78 | 0.75 | 0.75 | 0.758 | 0.758 | extracted int1, other cells schematic |
| sndr | at least 56 dB | 54.85 | 54.85 | 54.76 | 54.69 | model |
| sndr_stretch | at least 60 dB, stretch | 54.85 | 54.85 | 54.76 | 54.69 | model |
| selftest_count | 502 to 522, 8 samples | 510 to 515 | 510 to 515 | 510 to 514 | 510 to 514 | model, offsets from extracted int1 |
| model_agreement | at most 0.025 | 0.0156 | 0.00781 | 0 | 0.00781 | model against extracted int1 and schematic cells |
| ctrl_reset | at most 0 | 0 |  |  |  | RTL in Icarus |
| ctrl_bench | at most 0 | 0 |  |  |  | RTL in Icarus |
| flow_period | at most 62.5 ns | 62.5 |  |  |  | routed controller (OpenROAD) |
| flow_derate | at least 5 % | 5.0 |  |  |  | routed controller (OpenROAD) |
| flow_drc | at most 0 | 0 |  |  |  | routed controller (OpenROAD) |
| flow_antenna | at most 0 | 0 |  |  |  | routed controller (OpenROAD) |
| flow_setup_slow | at least 0 ns | 15.6 |  |  |  | routed controller (OpenROAD) |
| flow_hold_slow | at least 0 ns | 0.929 |  |  |  | routed controller (OpenROAD) |
| flow_setup_fast | at least 0 ns | 17.7 |  |  |  | routed controller (OpenROAD) |
| flow_hold_fast | at least 0 ns | 0.284 |  |  |  | routed controller (OpenROAD) |
| selftest_density | 0.47 to 0.53 | 0.516 | 0.508 | 0.508 | 0.5 | extracted int1, other cells schematic, controller RTL in d_cosim |
| selftest_frame | at most 0 | 0 | 0 | 0 | 0 | extracted int1, other cells schematic, controller RTL in d_cosim |
| int1_startup_mismatch | at most 20 mV, 8 samples | 0.901 to 4.85 |  |  | 2.30 to 9.13 | extracted int1 |
| int2_startup_mismatch | at most 20 mV, 8 samples | 0.773 to 4.53 |  |  | 0.867 to 5.15 | schematic int2, extracted int1 beside it |
| ota1_swing_high | at least 0.35 V | 0.431 | 0.379 | 0.458 | 0.462 | extracted int1 |
| ota1_swing_low | at least 0.35 V | 0.431 | 0.379 | 0.458 | 0.462 | extracted int1 |
| sampling_input | at most 0.1 mV | 0.011 | 0.0079 | 0.0152 | 0.008 | extracted int1 |
| sampling_selftest | at most 0.1 mV | 0.0062 | 0.0054 | 0.027 | 0.0031 | extracted int1 |
| sampling_int2_y1 | at most 0.5 mV | 0.0257 | 0.0193 | 0.0263 | 0.0835 | schematic int2 |
| sampling_c2b | at most 0.5 mV | 0.0499 | 0.0137 | 0.0232 | 0.0543 | schematic int2 |
| int1_settle_loop | at most 0.2 % | 0.0208 | 0.0293 | 0.024 | 0.016 | extracted int1 |
| startup_late_clock | at most 20 mV | 5.32 | 5.09 | 4.17 | 15.6 | extracted int1 |
| startup_late_clock_int2 | at most 20 mV | 0.732 | 1.49 | 2.03 | 1.55 | schematic int2, extracted int1 beside it |
| selftest_count_nominal | 502 to 522 | 512 | 513 | 512 | 512 | model, offsets from extracted int1 |
| offset_total | -12 to 12 mV, 8 samples | -1.93 to 4.62 | -2.06 to 4.61 | -2.16 to 4.96 | -1.91 to 4.72 | extracted int1, schematic comparator |

The SNDR row is out of reach for this loop at OSR 32: the ideal loop's median is 55.10 dB over 73
tones and 55.16 dB over 16 noise seeds on the bench's tone and FFT, and the model's median is 54.69
to 54.85 dB over the corners. It stays in `signoff/pending` with its reason, and CI prints that
list. The three recorded attempts are in doc/attempts/, one file each, and signoff reports the row
as unmet and recorded as out of reach.

![caudsm_int1 layout](doc/caudsm_int1_layout.png)

The layout above (147.5 x 168.9 um) is rendered from the built GDS by `make layout-png`. Its two
halves are mirror images about the vertical axis: the switches at the top, the capacitor array in
the middle and the OTA at the bottom, joined by two short channels. `signoff run
signoff/caudsm_int1.toml` checks it with the kit's DRC decks, matches it against the schematic
with netgen, reads the symmetry of its extraction (every clock's coupling to the two halves of
the top plates and virtual grounds, and each pair's capacitance to vssa), and settles it on its
extraction. In the CI run of 0295502 every clock's two couplings were equal to the printed
0.0001 fF (limit 0.01 fF), and the pairs' capacitances to vssa were at most 0.84 fF apart (limit
1 fF), the folding nodes of the A B B A input pair. That run ends `SIGNOFF OPEN`: its settle row stays on the pending list, because
signoff judges a row of kind analog as met only when every cell of its bench is drawn, and the
clock generator, bias, DAC and int2 are schematics. The same locked row is met in
`signoff/caudsm.toml`, with int1 extracted.

## Set-up and use

caudsm needs `signoff`, the sign-off command installed on this kind of machine, together with
ngspice, xschem, Magic, netgen, KLayout, tclsh with tcllib, Icarus Verilog 13, Yosys, the stock
OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. `make plots` also
needs gnuplot (Debian's gnuplot-nox).
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list.

On a fresh machine, this runs the whole modulator at tt and prints its ones density for a +0.45 V
differential input:

    bash scripts/setup.sh && make density

This runs the tests, exactly as CI does (`.ci/run` calls it):

    bash scripts/setup.sh && make test

`make test` netlists the schematics, draws the first integrator, joins the fingers of its
extraction, runs the script tests, then `signoff run` on every configuration in `signoff/`, and
ends with a line `N passed, N failed`. Every configuration starts at once: signoff/caudsm.toml,
which has the most planted faults, with -j of the cores, and signoff/caudsm_int1.toml with a
quarter of them.

In a clean clone of commit 0295502, run alone on the 8-core machine with an empty HOME, `.ci/run`
ended `71 passed, 0 failed` after 12.7 minutes and took 88.9 CPU-minutes (user plus system of
`time bash .ci/run`), against the 30 minutes and 180 CPU-minutes that the whole of CI should take.
The same machine is not steady, and this run found it fast: the controller's flow, which no
change touched, took 68 CPU seconds, against 136 in the run of e90aeac and 192 in the run of
9cf2883, which took 26.4 minutes and 186.0 CPU-minutes. The benches whose decks both runs shared
took 0.46 of their CPU time in 9cf2883's run (0.40 to 0.54 bench by bench), so on the machine of
that day the run of 0295502 would have taken about 190 CPU-minutes, over the budget. A clean-clone
run of commit 2b53f29, whose changes after 0295502 are the settling plot's scripts and documents,
ended the same way with the same figures after 13.6 minutes and 98.6 CPU-minutes. The design
notes ("CI time") give the CPU time of every bench in these runs.

Run alone on the otherwise idle 8-core machine, the density run at tt took 121 CPU-seconds in
ngspice for its 163 cycles, 0.74 s a cycle (the run folder of `signoff sim signoff/caudsm.toml
dc_density --corner tt` on commit 7257a4a, run again with `/usr/bin/time ngspice -b run.sp`). In
three runs of dc_density at tt side by side (commit 5fd433a) it took 150 s with int1's fingers
joined, 242 s with Magic's extraction as it is and 122 s with int1's schematic. The
whole-modulator runs at ff_cold take three to four times as long as at tt, with 17 Newton
iterations a time point against 6.5, and the clock generator alone shows the same rise there
(design notes, "CI time").

Other targets:

| target | does |
|---|---|
| `make netlist` | netlists `xschem/*.sch` into `build/xschem` |
| `make layout` | draws caudsm_int1 with Magic into `build/layout/caudsm_int1.gds` |
| `make extraction` | extracts caudsm_int1 with `signoff extract` and joins its parallel fingers into `build/extracted/caudsm_int1_joined.spice`, the netlist that the configurations simulate |
| `make layout-png` | renders the layout picture above from the built GDS (needs `$PYTHON_EXE` with the klayout module) |
| `make sndr` | the model's SNDR at tt for the -6 dBFS tone, beside the ideal loop's |
| `tclsh model/sndr_attempts.tcl` | the SNDR row's recorded attempts: the ideal loop over 73 tones, and the model with its noise scaled (doc/attempts/) |
| `tclsh scripts/run_cost.tcl watch PID FILE` | records the CPU seconds of every simulation run while a sign-off run goes, and `table FILE` sums them by bench |
| `make ctrl` | the self-test controller's reset test and self-checking bench in Icarus |
| `make flow` | the controller through the stock OpenROAD flow on sky130_fd_sc_hd, printing slacks and violations |
| `make plots` | the datasheet's plots, from runs at the four corners (about 25 CPU-minutes) |
| `make tables` | prints the datasheet's two tables from the last `signoff run signoff/caudsm.toml` |
| `make caps` | rewrites the capacitor table from `data/capopt_inputs.txt`, `data/ota_char.txt` and the two integrators' schematics |
| `make ota-char` | re-measures the OTAs at ss_hot and ff_cold for the optimiser |
| `make review-startup` | start-up with the clock starting 0.5 us after en, every corner |
| `make review-timing` | non-overlap, early-phase lead and clock-to-dout at ff_cold and ss_cold |
| `make review-swing` | OTA1 output swing at every corner |
| `make review-crossed` | each block's shortest bench at the eight crossed corners (about an hour of CPU) |
| `signoff sim benches/review.toml clkgen_timing` | the clock generator alone, every timing figure |
| `signoff sim benches/review.toml cmp_timing` | the comparator alone: decision time, kickback, offset staircase |

## Ports of the top cell

| port | direction | level | note |
|---|---|---|---|
| vinp, vinn | in | 0.9 +- 0.45 V | driven through 500 ohm a side in the benches |
| vrefp, vrefn | in | 1.35 V, 0.45 V | 20 ohm and 1 nF off chip |
| vcm | in | 0.90 V | input common mode, self-test short, C2b reference |
| vcmi | in | 0.70 to 0.75 V (0.70 V nominal) | OTA input and output common mode, top plates (see the design notes) |
| ibias | in | 20 uA | sunk by an NMOS diode |
| clk | in | 16 MHz, 50 % | phase 1 while high |
| en | in | logic | low: bias off; after it rises, 12 cycles of common-mode reset |
| st_short | in | logic | high: the first integrator samples vcm |
| dout | out | logic | the comparator's decision, changes 1.9 to 4.4 ns after the clock rises and holds until the next rise |
| vdda, vssa, vddd, vssd | supply | 1.62 to 1.98 V | analog and digital supplies |

## Where things are

| folder | holds |
|---|---|
| `xschem/` | the six leaf schematics, with the reason for each size beside the device |
| `layout/` | the Magic Tcl that draws caudsm_int1 (the joining script and its three parts), and the configuration that `make extraction` extracts it with |
| `spice/` | the top cell and the integrators' wrappers (int2's carries its estimated wires) |
| `benches/` | ngspice decks for the locked and own rows, the review's benches and the crossed corners |
| `model/` | the real-number model, its testbenches and the model benches that simulate its parameters |
| `rtl/` | the self-test controller |
| `flow/` | the controller's OpenROAD flow script, its design configuration and constraints |
| `scripts/` | the capacitor optimiser, the characterisation collector, the spectrum measurement, the plot and datasheet-table scripts, the layout renderer, the finger joiner, the coupling check, the run-cost monitor and the tool set-up |
| `data/` | the optimiser's inputs and the OTA characterisation (generated, see its header) |
| `doc/` | the datasheet, the capacitor table (generated), the design review, the design notes and the SNDR row's three attempt records |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | the script tests and the runner that CI calls |
