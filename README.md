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
common-mode feedback. The capacitors and the OTA currents are chosen by an optimiser that
minimises the worst time constant tau = C_load/(beta Gm) of each clock phase (after Abcarius,
"High-Speed/Low-Cost Delta-Sigma Modulation Techniques for Analog-to-Digital Conversion", McGill
University, 1998, section 3.3.1), under a crossover bound that keeps each loop's phase margin.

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
and signed off from its extracted netlist: every row below that involves int1 simulates Magic's
capacitance-only extraction of the layout, and the other five cells are schematics with junction
areas and the estimated wires of the top cell. signoff labels such a row "met on the schematic",
because not every cell of its bench is drawn. Model rows run the real-number model with block
parameters simulated in the same run, and the self-test rows run the whole modulator with the
controller's RTL in ngspice through d_cosim. The figures were made by the sign-off runs inside
`make test` in a clean clone of commit c347313, from the spec check of signoff/caudsm.toml. That
run ended with failures: three ff_cold runs stopped at their time-out (they have no figure below)
and startup_late_clock read 26.8 mV at ff_cold. It had a vbcm replica four times larger, which was
taken back afterwards (commit 772c4c5), so its start-up, OTA and power figures are those of the
larger replica, and the current design was not run through the whole CI again. A range gives the spread
over the mismatch samples, and the rows from ota1_swing_high on are the project's own. The density
counts are known to about one decision (design notes, "Step control of the long transients").

The rows density, model_agreement, selftest_density and selftest_frame have no line in the table,
because signoff wrote no value for a row with a run that ended at its time-out. The run logs of the
other corners read a density of 0.773, 0.750 and 0.742 (tt, ss_hot, ss_cold), and a self-test
density of 0.500, 0.492 and 0.508 with no frame error at the three corners whose runs finished.

| row | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| power | at most 9 mW | 0.472 |  |  |  | extracted int1, other cells schematic |
| int1_settle | at most 0.2 % | 0.00294 | 0.0133 | 0.0783 | 0.00155 | extracted int1 |
| int1_settle_stretch | at most 0.05 %, stretch | 0.00294 | 0.0133 | 0.0783 | 0.00155 | extracted int1 |
| ota1_ph1_gain | at least 60 dB | 63.87 | 61.68 | 61.84 | 64.78 | extracted int1 |
| ota1_ph1_pm | at least 60 deg | 75.4 | 78.8 | 77.2 | 73.3 | extracted int1 |
| ota1_ph1_cm_pm | at least 60 deg | 92.9 | 88.7 | 83.3 | 95.9 | extracted int1 |
| ota1_ph2_gain | at least 60 dB | 64.08 | 61.56 | 62.13 | 65.05 | extracted int1 |
| ota1_ph2_pm | at least 60 deg | 78.1 | 82.1 | 81.6 | 75.7 | extracted int1 |
| ota1_ph2_cm_pm | at least 60 deg | 92.0 | 87.7 | 82.4 | 94.8 | extracted int1 |
| ota2_ph1_gain | at least 60 dB | 64.05 | 62.24 | 62.61 | 64.25 | schematic int2, extracted int1 beside it |
| ota2_ph1_pm | at least 60 deg | 74.3 | 77.0 | 74.8 | 72.6 | schematic int2, extracted int1 beside it |
| ota2_ph1_cm_pm | at least 60 deg | 80.3 | 75.4 | 68.0 | 82.9 | schematic int2, extracted int1 beside it |
| ota2_ph2_gain | at least 60 dB | 63.98 | 61.89 | 62.56 | 64.15 | schematic int2, extracted int1 beside it |
| ota2_ph2_pm | at least 60 deg | 85.6 | 89.6 | 90.6 | 83.3 | schematic int2, extracted int1 beside it |
| ota2_ph2_cm_pm | at least 60 deg | 82.9 | 80.3 | 74.1 | 84.2 | schematic int2, extracted int1 beside it |
| int1_startup | at most 20 mV | 14.5 | 15.5 | 14.5 | 14.8 | extracted int1 |
| int2_startup | at most 20 mV | 3.23 | 1.98 | 2.33 | 7.23 | schematic int2, extracted int1 beside it |
| density_tt | 0.72 to 0.78 | 0.773 |  |  |  | extracted int1, other cells schematic |
| sndr | at least 56 dB | 54.85 | 54.85 | 54.69 | 54.74 | model |
| sndr_stretch | at least 60 dB, stretch | 54.85 | 54.85 | 54.69 | 54.74 | model |
| selftest_count | 502 to 522, 8 samples | 507 to 514 | 506 to 513 | 506 to 513 | 506 to 514 | model, offsets from extracted int1 |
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
| ota1_swing_high | at least 0.35 V | 0.431 | 0.379 | 0.458 | 0.462 | extracted int1 |
| ota1_swing_low | at least 0.35 V | 0.431 | 0.379 | 0.458 | 0.462 | extracted int1 |
| sampling_input | at most 0.1 mV | 0.0054 | 0.0057 | 0.0261 | 0.012 | extracted int1 |
| sampling_selftest | at most 0.1 mV | 0.0025 | 0.0014 | 0.0519 | 0.006 | extracted int1 |
| sampling_int2_y1 | at most 0.5 mV | 0.0284 | 0.0141 | 0.0324 | 0.107 | schematic int2 |
| sampling_c2b | at most 0.5 mV | 0.0329 | 0.0148 | 0.0244 | 0.0551 | schematic int2 |
| startup_late_clock | at most 20 mV | 14.9 | 15.5 | 14.4 | 26.8 | extracted int1 |
| startup_late_clock_int2 | at most 20 mV | 3.29 | 2.03 | 2.33 | 7.24 | schematic int2, extracted int1 beside it |
| offset_total | -12 to 12 mV, 8 samples | -9.21 to 2.77 | -8.81 to 3.08 | -8.86 to 3.50 | -9.88 to 2.36 | extracted int1, schematic comparator |
| int1_startup_mismatch | at most 20 mV, 8 samples | 13.2 to 18.1 |  |  | 13.2 to 18.1 | extracted int1 |
| int2_startup_mismatch | at most 20 mV, 8 samples | 2.27 to 5.61 |  |  | 5.16 to 9.53 | schematic int2, extracted int1 beside it |

The SNDR row is out of reach for this loop at OSR 32: the ideal loop's median over 16 noise seeds
is 55.16 dB on the bench's tone and FFT, and the model's median is 54.69 to 54.85 dB over the
corners. It stays in `signoff/pending` with its reason, and CI prints that list. The three
recorded attempts are in the design notes.

![caudsm_int1 layout](doc/caudsm_int1_layout.png)

The layout above (276 x 134 um) is rendered from the built GDS by `make layout-png`: the OTA on the
left, the capacitor array in the middle, the switches on the right, and the joining tracks above
them. `signoff run signoff/caudsm_int1.toml` checks it with the kit's DRC decks, matches it against
the schematic with netgen, and settles it on its extraction. That run ends `SIGNOFF OPEN`: its
settle row stays on the pending list, because signoff judges a row of kind analog as met only when
every cell of its bench is drawn, and the clock generator, bias, DAC and int2 are schematics. The
same locked row is met in `signoff/caudsm.toml`, with int1 extracted.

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

`make test` netlists the schematics, draws the first integrator, runs the script tests, then
`signoff run` on every configuration in `signoff/`, and ends with a line `N passed, N failed`.
signoff/caudsm.toml runs first, with -j of one and a half times the cores, and
signoff/caudsm_int1.toml starts once the first has finished its spec check, so that it runs
beside the planted faults. In a clean clone on 8 cores, the run of commit c347313 took 78 minutes and
456 CPU-minutes, with 56 minutes in the spec check of signoff/caudsm.toml, against the 30
minutes and 180 CPU-minutes that the whole of CI should take, and three ff_cold runs (dc_density, model_agree and selftest_tr) were stopped at their
20-minute time-out. Those benches now have 60 minutes. The CI time and CPU-minutes of the
current commit were not measured, and they are over the 30-minute and 180-CPU-minute budget.

Most of the time goes to the whole-modulator transients with int1 extracted: the density row,
model_agree and the self-test path at every corner (160 to 186 cycles each), the start-up bench
with its mismatch samples, and the 64 offset runs of model_count (with and without the
input-finger fault). The density run at tt takes 1.60 CPU-seconds a clock cycle (261 s for its
163 cycles) with its step control, against 3.50 s a cycle with ngspice's defaults and a 1 ns
step, both measured on dc_density at tt beside two or three other simulations on the 8-core
machine. The design notes ("Step control of the long transients") give the settings, what each
gave, and the earlier CI timings.

Other targets:

| target | does |
|---|---|
| `make netlist` | netlists `xschem/*.sch` into `build/xschem` |
| `make layout` | draws caudsm_int1 with Magic into `build/layout/caudsm_int1.gds` |
| `make layout-png` | renders the layout picture above from the built GDS (needs `$PYTHON_EXE` with the klayout module) |
| `make sndr` | the model's SNDR at tt for the -6 dBFS tone, beside the ideal loop's |
| `make ctrl` | the self-test controller's reset test and self-checking bench in Icarus |
| `make flow` | the controller through the stock OpenROAD flow on sky130_fd_sc_hd, printing slacks and violations |
| `make plots` | the datasheet's plots, from runs at the four corners (about 25 CPU-minutes) |
| `make tables` | prints the datasheet's two tables from the last `signoff run signoff/caudsm.toml` |
| `make caps` | rewrites the capacitor table from `data/capopt_inputs.txt` and `data/ota_char.txt` |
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
| vcmi | in | 0.70 V (0.65 to 0.75 V) | OTA input and output common mode, top plates (see the design notes) |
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
| `layout/` | the Magic Tcl that draws caudsm_int1: the joining script and its three parts |
| `spice/` | the top cell and the integrators' wrappers (int2's carries its estimated wires) |
| `benches/` | ngspice decks for the locked and own rows, the review's benches and the crossed corners |
| `model/` | the real-number model, its testbenches and the model benches that simulate its parameters |
| `rtl/` | the self-test controller |
| `flow/` | the controller's OpenROAD flow script, its design configuration and constraints |
| `scripts/` | the capacitor optimiser, the characterisation collector, the spectrum measurement, the plot and datasheet-table scripts, the layout renderer and the tool set-up |
| `data/` | the optimiser's inputs and the OTA characterisation (generated, see its header) |
| `doc/` | the datasheet, the capacitor table (generated), the design review and the design notes |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | the script tests and the runner that CI calls |
