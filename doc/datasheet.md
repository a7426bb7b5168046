# caudsm datasheet

caudsm is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator on
SKY130 for the inductor-current sense path of a DC-DC converter. It samples at 16 MHz and
delivers one bit a cycle for a 250 kHz band (OSR 32). The signal reaches dout two clock cycles
(125 ns) after it is sampled, so the modulator's delay disappears inside the regulator's control
loop. A self-test controller shorts the input, counts the ones over 1024 cycles and shifts the
count out on one pin, so that a tester needs no precision source.

The loop is the delayed two-integrator form with NTF = (1 - z^-1)^2 and STF = z^-2:

    y1[n+1] = y1[n] + 1/4 (u[n] - v[n])
    y2[n+1] = y2[n] + 1/2 y1[n] - 1/4 v[n]
    v[n]    = sign(y2[n])

with u and v in units of 0.9 V. Both integrators are bottom-plate sampled on folded-cascode OTAs
with switched-capacitor common-mode feedback: a fixed sense capacitor from each output to the
sink gates, and two refresh pairs that take turns to restore its charge from vcmi and the bias
cell's replica. The sampling and integrating capacitors and OTA1's current were chosen by an
optimiser that minimises the worst time constant tau = C_load/(beta Gm) of each clock phase, with
the CMFB's sense capacitors in each OTA's load (doc/capacitors.md). The first integrator is drawn
in Magic and every figure that involves it comes from its extracted layout.

## Pins

| pin | direction | level | function | load and source |
|---|---|---|---|---|
| vinp, vinn | in | 0.9 +- 0.45 V | differential input, +-0.9 V full scale | Cs1 (106 fF a side) is charged from the previous DAC level to the input in every phase 1, up to 95 fC a side a cycle. Average 0.06 and 0.05 uA out of vinp and vinn at +0.45 V. A source of 500 ohm a side meets the sampling_input row. |
| vrefp, vrefn | in | 1.35 V, 0.45 V | DAC references | Cs1 and C2b (159 fF a side) switch onto them in every phase 2. Average 2.2 uA into vrefp and 2.0 uA out of vrefn at +0.45 V. Drive each through at most 20 ohm with 1 nF to vssa off chip, as the benches do. |
| vcm | in | 0.90 V | input common mode, self-test short, C2b reference | C2b's return and the self-test short, 0.04 uA average out of the pin. Same source as the references. |
| vcmi | in | 0.70 to 0.75 V (0.70 V nominal) | OTA common mode and top plates | Top-plate and reset switches and the bias replica, 0.26 uA average. Same source as the references. |
| ibias | in | 20 uA | bias current | Sunk by an NMOS diode (16/1 um). While en is low a 1/0.15 um NMOS shorts the pin to vssa, so the current source must tolerate 0 V. |
| clk | in | 16 MHz, 46 to 54 % duty | phase 1 while high, phase 2 while low | Gates of 41.5 um total width (0.15 um long) in the clock generator's input stage, an estimate of 60 to 80 fF. The benches drive it through 50 ohm with 0.2 ns edges. |
| en | in | logic | low: bias off; after it rises, 12 cycles of common-mode reset | One small inverter in the clock generator and one in the bias cell. |
| st_short | in | logic | high: the first integrator samples vcm instead of the input | One small inverter. Change it on the falling clock edge, as the self-test controller does, to avoid clipping a phase-1 sampling pulse. |
| dout | out | logic | the comparator's decision | Changes 1.9 to 4.4 ns after the clock rises and holds until the next rise. The benches load it with 20 fF. |
| vdda, vssa, vddd, vssd | supply | 1.62 to 1.98 V | analog and digital supplies | 359 uA in all at tt, 1.8 V (0.646 mW). |

The currents are averages over clock periods 16 to 48 of the power bench at tt with +0.45 V
differential input (`signoff sim signoff/caudsm.toml power --corner tt`, first integrator
extracted, other cells as schematics, on commit 0295502). The dout timing is the earliest and
latest change over the four corners from a copy of the timing bench (design notes, "dout taken on
the falling edge"). The clock's duty range is derived, not simulated: each integrating phase must
last at least 27 ns (the timing budget that the settle row assumes), and the non-overlap reaches
1.9 ns at ss_cold, so each half of the clock period must last at least 28.9 ns.

The self-test controller, `caudsm_selftest`, is synthesisable logic that you place beside the
modulator:

| pin | direction | function |
|---|---|---|
| clk | in | the modulator's clock |
| rst_n | in | asynchronous reset, active low |
| st_start | in | starts a self-test, taken at a clock rise while idle or done |
| dout | in | the modulator's dout, taken on the falling clock edge |
| st_short | out | to the modulator's st_short pin, changed on the falling clock edge |
| st_sdo | out | start bit, then the 11-bit count MSB first, one bit a cycle, changed after the clock rise |
| st_busy | out | high from the start request until the last bit is shifted |
| st_done | out | high after the count has been shifted, until the next start |

## Operating conditions

| parameter | range |
|---|---|
| supply (vdda, vddd) | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| clock | 16 MHz, 46 to 54 % duty, edges of 0.2 ns through 50 ohm in the benches |
| input source impedance | 500 ohm a side in the benches |
| vcmi | 0.70 to 0.75 V (0.70 V nominal) |

The signed-off corners are tt (1.80 V, 27 C), ss_hot (ss, 1.62 V, 125 C), ss_cold (ss, 1.62 V,
-40 C) and ff_cold (ff, 1.98 V, -40 C), with the kit's high resistors and capacitors at the slow
corners and its low ones at ff_cold. The eight corners where the ranges cross were run once
outside CI, and their results are in the design notes.

## Operation

Hold en low while the supplies and the bias current settle. After en rises, the clock generator
holds both integrators in a common-mode reset for 12 clock cycles, then the loop runs. dout is the
decision taken at each clock rise. It changes 1.9 to 4.4 ns after the rise of the clk pin and holds
through phase 2 until the next rise (timing bench at the four corners, schematic cells), so the
logic that reads it should take it on the falling edge. The ones density of dout follows the
input: (1 + u)/2 for a DC input of u times 0.9 V, so +0.45 V gives 0.75.

For a self-test, keep the modulator enabled and pulse st_start for one clock cycle. The
controller raises st_short on the next falling clock edge, waits 32 settling cycles, counts the
ones among exactly 1024 decisions and drops st_short, which stays high for exactly 1056 cycles.
It takes each decision from dout on the falling edge after the rise that made it, in the middle of
the time that dout is valid. It then shifts a start bit and the 11-bit count out on st_sdo and
raises st_done. With the input shorted the count is 512 plus about 0.57 counts for each millivolt
of input-referred offset. A count outside 502 to 522 fails the part.

Each bit of st_sdo is launched by a clock rise and changes 0.6 to 3.2 ns after it (routed
controller, fast and slow corners). Sample st_sdo on the falling edge of clk, 31.25 ns after the
rise that launches the bit. The flow constrains st_sdo to be valid 12.5 ns before that edge, and
the next bit does not arrive until after the following rise. The start bit is the first high
sample, and the 11 samples after it are the count, MSB first.

The self-test path was run on transistors with the controller in the loop: with +0.30 V
differential on the input pins, which alone gives a ones density of 0.67, the controller's count
over the density row's window (128 decisions after 32 settling cycles) reads 66, 65, 65 and 64 of
128 (densities of 0.516 to 0.500) at tt, ss_hot, ss_cold and ff_cold, with no frame error. These
figures come from the selftest_tr runs of the clean-clone CI run of commit 0295502, with the first
integrator extracted and the other cells as schematics.

## Performance

Every row of the specification and the project's own rows, from the sign-off of the clean-clone
CI run of commit 0295502 (`.ci/run`, 71 passed, 0 failed). The first integrator's settling row is
also judged in its own analog configuration (signoff/caudsm_int1.toml), on the same extraction,
with the same figures.

Two benches settle the first integrator. int1_settle takes the first integrating phase after the
common-mode reset with the input at +0.9 V and the DAC held at the other end of full scale, with
int2 and the DAC but without the top cell's wires and the comparator. int1_settle_loop runs the
whole modulator as the top cell builds it, with a DC input of +0.855 V and of -0.855 V from the
end of the reset, and reads the first integrating phase whose step ends beyond 0.75 V
differential. Those are the loop's largest steps, which end near OTA1's swing (0.79 to 0.86 V
differential in the run above), and the row takes the larger of the two errors.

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

The table is generated by scripts/datasheet_table.tcl (results) from that run's
build/signoff/caudsm/spec/values.csv.

The source column says where each figure comes from. Transistor rows simulate the extracted
first integrator, with its parallel fingers joined into one device each, together with the
schematics of the other five cells, with junction areas and estimated wire loads. Model rows run the real-number model with block parameters simulated in the
same run, at that corner and mismatch sample. A range in a cell is the spread over the mismatch
samples.

## Model

`model/caudsm_model.sv` is the loop above, clock by clock, in volts. Each integrator has its
finite-gain leak with the parasitic at its virtual ground, a slew-then-exponential settling residue
and an output limit, the input is sampled through the RC of the source and the switch, and the
comparator has its threshold. Noise is added a sample at a time from seeded Gaussian draws. Every
model bench simulates its blocks in the same run before it runs the model: the loop gain, feedback
factor and crossover of each OTA on both phases, `.noise` at each OTA output with each device's
part, the output limits, the tail currents, the input RC, the phase times, the DAC step on Cs1,
the delay of dout and the offsets. The noise figure is an estimate from `.noise`, because
ngspice's devices are silent in a transient, and it leaves out flicker noise. The SNDR and the
ideal loop's figure are medians over 16 noise seeds. The parameters below come from
the model_sndr runs of the clean-clone CI run of commit 0295502 at the four corners (no
mismatch), generated by scripts/datasheet_table.tcl (model) from their logs:

| parameter | unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| OTA1 DC gain | V/V | 1583 | 1178 | 1251 | 1772 |
| OTA1 feedback factor, integrating |  | 0.535 | 0.560 | 0.576 | 0.518 |
| parasitic at int1's virtual ground over Cint1 |  | 0.582 | 0.511 | 0.452 | 0.639 |
| OTA1 time constant, integrating | ns | 1.24 | 1.69 | 1.28 | 0.964 |
| OTA1 time constant, sampling, int2 loading it | ns | 1.18 | 1.59 | 1.22 | 0.916 |
| OTA1 differential slew rate | V/ns | 0.158 | 0.140 | 0.134 | 0.175 |
| int1 output limit, differential | V | 1.19 | 1.10 | 1.21 | 1.23 |
| OTA2 DC gain | V/V | 1585 | 1248 | 1355 | 1609 |
| OTA2 feedback factor, integrating |  | 0.477 | 0.482 | 0.491 | 0.475 |
| parasitic at int2's virtual ground over Cint2 |  | 0.278 | 0.254 | 0.225 | 0.291 |
| OTA2 time constant, integrating | ns | 3.77 | 5.37 | 4.07 | 2.84 |
| OTA2 differential slew rate | V/ns | 0.0583 | 0.0503 | 0.0481 | 0.0663 |
| int2 output limit, differential | V | 1.19 | 1.11 | 1.22 | 1.23 |
| input source, switch and Cs1 | ns | 0.267 | 0.343 | 0.421 | 0.213 |
| integrating phase, p2 and p2e on | ns | 29.4 | 28.7 | 28.7 | 30.0 |
| sampling phase, p1 and p1e on | ns | 29.7 | 29.0 | 28.9 | 30.2 |
| DAC step on Cs1, differential | V | 0.900 | 0.900 | 0.900 | 0.900 |
| clock rise to dout | ns | 2.77 | 3.85 | 4.16 | 2.08 |
| int1 noise a sample, input-referred, rms (estimate from .noise and kT/C) | uV | 394 | 473 | 367 | 335 |
| int2 noise a sample, referred to its y1 input, rms (estimate) | uV | 517 | 603 | 461 | 454 |
| int1 offset, input-referred, no mismatch | mV | 0.00295 | -0.122 | -0.168 | 0.0137 |
| comparator threshold, no mismatch | mV | 0 | 0 | 0 | 0 |
| ideal loop with a 0.1 uV dither, median of 16 seeds | dB | 55.16 | 55.16 | 55.16 | 55.16 |
| model SNDR, median of 16 seeds | dB | 54.85 | 54.85 | 54.76 | 54.69 |

A comparator threshold of 0 means that it lies within the offset bench's 2.7 mV ramp step about
zero.

The model's ones density agrees with the transistors' over the density row's window, at +0.30 V
(a density of 2/3, which has no short period), within the model_agreement row above.

## Using the model

`caudsm_model` has the modulator's function pins and takes its input as a real number:

| port | direction | type | function |
|---|---|---|---|
| clk | in | logic | the 16 MHz clock, phase 1 while high |
| en | in | logic | enable; the loop starts after 12 cycles of reset |
| st_short | in | logic | high: the first integrator samples zero instead of vin |
| vin | in | real | differential input in volts (vinp - vinn) |
| dout | out | logic | the decision, dout_delay after the clock rises |

Every block parameter is ideal by default (infinite gain, full settling, no limit, offset or
noise, vref = 0.9 V), so the model with no arguments is the ideal loop. Each parameter is set at
run time with a plusarg of its own name, for example `+gain1=1582 +beta1=0.587 +noise1=485e-6
+seed=3`. The names, units and defaults are listed at the top of `model/caudsm_model.sv`, and the
table above gives the figures that the block simulations supply at each corner. The parameter
`IDEAL = 1` keeps the ideal values whatever the plusargs say, and `LANE` lets one testbench hold
several copies with seeds of their own (`+seed0=`, `+seed1=`, ...). With Icarus:

    iverilog -g2012 -o density.vvp model/caudsm_model.sv model/tb_density.sv
    vvp -n density.vvp +vin=0.45 +gain1=1582

The noise is drawn from `+seed=`, so a run is repeatable. Use the median over several seeds for
an SNDR figure, because the noise dithers the 1-bit loop and a single run moves by about 0.5 dB.

## Views

| view | source | built by | where |
|---|---|---|---|
| schematics of the six leaf cells | `xschem/caudsm_*.sch` | `make netlist` | `build/xschem/*.spice` |
| top cell and the integrators' wrappers | `spice/*.spice` | written by hand | `spice/` |
| layout of caudsm_int1 (147.5 x 168.9 um, 0.025 mm2) | `layout/*.tcl` | `make layout` (Magic) | `build/layout/caudsm_int1.gds` |
| extracted caudsm_int1, capacitance only, fingers joined | the layout | `make extraction` (`signoff extract`, scripts/join_fingers.tcl) | `build/extracted/caudsm_int1_joined.spice` |
| real-number model | `model/caudsm_model.sv` | | |
| self-test controller | `rtl/caudsm_selftest.sv` | `make flow` (OpenROAD, sky130_fd_sc_hd) | `build/ctrl_flow` |

Only the first integrator is drawn so far. The clock generator, bias, DAC, second integrator and
comparator are schematics, simulated with junction areas, and the top cell adds estimated wire
capacitances between the blocks. Every sign-off run extracts the drawn core again. No GDS,
extracted netlist or waveform is kept in the repository.

## Plots

The plots were made by `make plots` on commit 4b04656, from runs at the four corners outside CI
(benches/plots.toml), with the same netlists, block parameters and seeds as the CI benches.

![Model output spectrum](model_spectrum.png)

The model's output spectrum at its worst corner, with the ideal loop's on the same tone and FFT.

![int1 settling](int1_settling.png)

The first integrator's settling error on the loop's largest step after the common-mode reset, as
int1_settle_loop takes it, for the sign of input with the larger error at each corner, from its
extracted layout in the whole modulator. The fast part is settled well inside 25 ns. What is left
at 25 ns, 0.016 to 0.029 %, is a slower part whose cause was not looked into.

![OTA1 loop gain](ota1_loop_gain.png)

OTA1's differential loop gain, beta A, and its phase in the integrating phase, at each corner,
with each corner's crossover and phase margin marked.

![caudsm_int1 layout](caudsm_int1_layout.png)

The drawn first integrator, 147.5 x 168.9 um, with its halves mirrored about the vertical axis: the switches at the top, the capacitor array and the OTA at the bottom.

## Unmet and open

The SNDR row (56 dB) is not met, and it can't be met by this loop at OSR 32. The ideal loop's
median is 55.10 dB over 73 tones at -6 dBFS and 55.16 dB over 16 noise seeds on the bench's tone
and FFT, and the model's median is 54.69 to 54.85 dB over the corners in the run above. The three
attempts, each in a record of its own under doc/attempts/, show that halving the thermal noise
power or removing it leaves the model below the ideal loop, and signoff reports the row as unmet
and recorded as out of reach. The 60 dB stretch row is further out.

The settle row of the analog configuration stays on the pending list: signoff judges a row of
kind analog as met only when every cell of its bench is drawn, and the clock generator, bias, DAC
and int2 are schematics. The same row is met in the models configuration with int1 extracted.

The start-up common mode is thinnest when the clock starts late: the late-clock start-up reads
15.6 mV at ff_cold against 20 mV in the run above, most of it in the first phase after the
common-mode reset. 8 mismatch samples of that bench at ff_cold outside CI (commit 5efe82a, int1
extracted) read 2.2 to 21.7 mV, and one of them is over 20 mV. The sink gates of OTA1 at 100 uA
take their charge from the sense capacitors when the reset releases them (design notes,
"Settling on the loop's own steps"). OTA1's gain is thinnest at ss_hot and, at the crossed corners, at fs, 1.62 V,
-40 C (60.1 dB in an earlier run). The swing rows are read with the output common mode held on
vcmi, not where the CMFB leaves it (1 to 9 mV away). The drawn core's systematic offset is
0.003 mV at tt (the offset deck without mismatch inside model_sndr, CI run of 0295502, int1
extracted).

The whole-modulator density counts are reproducible only to about one decision: a 1 % change of
the simulator's print step moves the count at tt by one. At tt the count is 96 of 128 in the run
above. Noise figures are estimates from
`.noise`, since ngspice's devices are silent in a transient, and the SNDR is the median over 16
noise seeds because a single seed moves it by about 0.5 dB.
