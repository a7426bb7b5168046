# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that
gave them; all are from the schematic unless said otherwise.

## Mid-rail switches at ss_cold

The first loop-gain runs showed 38 degrees of phase margin at ss_cold, against 80 degrees elsewhere,
with a bump in the loop gain near 10 MHz. A DC sweep of single devices (W = 1 um, L = 0.15 um) gave
433 kohm for nfet_01v8_lvt and 1.3 Mohm for pfet_01v8 at 0.9 V and ss_cold, so a transmission gate
near mid-rail was nearly open and the capacitors behind it dropped out of the loop at high
frequency. This is the second fault of the design review, worse than its hand estimate.

Fix: the common mode of both OTAs' inputs and outputs, the top plates and the resets moved to
vcmi = 0.70 V, a pin of its own driven like vcm. There the NMOS side conducts (about 5 kohm per um at
ss_cold). vcm stays for the input's self-test short and for C2b's reference, where the DAC levels
centre on it. Afterwards the margin at ss_cold was 85 degrees (the ota1_ph1 bench on the first
prototype). The input switches still pass mid-rail inputs slowly at ss_cold, which matters for
the SNDR figure of the model, not for the DC density.

## Loop-gain bench falling back to a transient operating point

The first AC bench gave asymmetric outputs (0.84 and 1.05 V) and odd loop gains. ngspice had
failed its operating point and quietly used a transient one. The cause was a bench error: a
switch gate tied to a node named `{vdd}`, which ngspice takes as a new floating net. The bench now
ties every held gate to a source, and the operating point converges by gmin stepping.

## Low-voltage cascode diode for vbp

A cascoded PMOS diode for vbp settled with its lower device in deep triode (17 mV across it), and
the OTA sources followed it into triode at 111 uA instead of 30 uA. The cascode gate vbpc was too
high for that leg. vbp now comes from a plain PMOS diode of the same finger as the OTA sources,
and vbpc from a weak diode (W 0.7 um, L 2 um) that leaves 0.19 to 0.30 V across the sources over
the four corners.

## Model bins that stop ngspice

nfet_01v8 at W = 6 um with nf = 3 (L = 1 um) and at W = 6 um with nf = 3 or 6 (L = 0.5 um) stop the
BSIM4 parameter check (negative Pclm or Vsat). Tail currents therefore go in steps of four fingers
(10 uA), which keeps every cascode and sink at W = 8 um or more.

## Gain below 60 dB

With L = 0.5 um PMOS sources and L = 0.3 um PMOS cascodes the gain was 45 dB at tt and the sources
sat at the edge of triode. L = 1 um sources and L = 0.5 um cascodes, with vbpc retuned, gave 64 to
65 dB at every corner (ota1_ph1 and ota1_ph2 benches, schematic).

## OTA2's phase-1 loop too light

In phase 1 OTA2 drives only the comparator and its CMFB capacitor, so at any useful current its
crossover at ff_cold sat above 0.45 of the folding pole. The optimiser was given a load capacitor
at each OTA output as a variable. With 20 fF CMFB capacitors it chose 68 fF on OTA2 and none on
OTA1; with the one-unit CMFB capacitors below it chose 32 fF.

## First integrator slow at ss_cold

The first full sign-off run (schematic) gave int1_settle 0.37 % at ss_cold, against 0.006 to
0.03 % at the other corners.

- Widening the output-side CMFB switches (4 and 8 um) and making the CMFB capacitors one unit
  (53 fF), on the guess that a CMFB capacitor behind a mid-rail switch was charging late, made it
  worse: 0.54 % at ss_cold and 0.19 % at ss_hot, from the heavier load.
- The waveform at ss_cold then showed the cause. When the DAC step lands on Cs1, the virtual
  grounds jump by about 0.4 V and drag the outputs the wrong way through Cint1, so OTA1 slews
  0.6 V a side on a 20 uA tail. The optimiser's target for OTA1 went from 2 ns to 1.5 ns, which
  raised its tail to 12 fingers (30 uA): 0.050 % at ss_cold, 0.009 % at ss_hot.

The optimiser models linear settling only; slewing after the kick is what this corner showed.

## Output common mode after enable

The first run gave 14 to 39 mV against the 20 mV row, with the worst at ss_cold and ff_cold.
Three causes were found and fixed.

- The vbcm replica's half-tail device had 1.4 V across it while the OTA tail has 0.1 V, so vbcm
  sat 10 to 19 mV under the sink gate voltage the OTAs need (loop-gain fixture, operating point).
  The replica now has an input device at vcmi above its tail finger, so the bias cell takes vcmi;
  the error is under 4.5 mV at every corner.
- Switch charge on 20 fF CMFB capacitors shifted the common mode by several mV. The capacitors are
  now one unit (53 fF), which the optimiser counts as output load.
- The bench read the common mode 10 ns into each phase, while the integrators still slewed,
  because its sample times were offset from the clock edges. It now reads 1 ns before each edge,
  at the end of each phase, and prints the raw peak beside it.

After these the rows read 3.4 to 12.5 mV (startup bench, all corners, schematic).

## Transient CPU time

The whole modulator first ran with a 0.1 ns print step, which ngspice also takes as its largest
step: 1 us of simulation took 95 to 108 s. A 1 ns print step and KLU brought it to 31 s per us,
so the 160-cycle density run takes about 5 minutes at tt and up to 9 at ff_cold, over the plan's
4-minute budget. The clock generator's 202 transistors are half the device count.

A whole CI run in a clean clone of commit d7d7bc6 under `taskset -c 0,1` took 25 minutes of wall
time and 47 CPU-minutes. Its own verdict was wrong: the test runner compared signoff's whole last
line with `SIGNOFF OPEN`, but that line goes on with the design's name, so a correct OPEN counted
as a failure. The runner now matches the verdict's first two words. On commit 20c26cd, on 8 cores,
`.ci/run` in a clean clone ended `22 passed, 0 failed` after 9.4 minutes, with SIGNOFF OPEN; on
commit d188e28 the same, after 13.5 minutes, with the same figures.

With int1 extracted, the 160-cycle density run takes 6.5 minutes at tt (against 5 on the
schematic), and an extracted settle run about 4.5 minutes. `.ci/run` in a clean clone of commit
ce3671a ended `23 passed, 0 failed` after 20.8 minutes on 8 cores (137 CPU-minutes). Commit ea41edf
runs the offset row's eight samples at every corner, 32 runs in all: 24.2 minutes on 8 cores
(165 CPU-minutes), `23 passed, 0 failed`. The offset reads -9.84 to 3.27 mV over the 32 samples.

## Output swing at ss_hot

The OTA1 swing bench reached 0.32 V a side at ss_hot before the gain fell 6 dB, against the
0.35 V that the loop needs, and 0.42 V at ss_cold. An operating point at the edge of the swing
showed both stacks running out together: the PMOS cascode (0.17 V saturation voltage) on the
high side and the NMOS cascode above a sink with 0.06 V of margin on the low side.

- Doubling the fingers of OTA1's PMOS cascodes, NMOS cascodes and sinks (half the current
  density), with the vbcm replica's sink and cascodes doubled to match and a stronger vbnc diode,
  gave 0.369 V, but the sinks lost their margin and the gain at the swing bench's peak fell to
  61.2 dB.
- A weaker vbnc diode (0.7 um) gave back the gain (65.7 dB) and took the swing to 0.346 V.
- The final sizes keep the PMOS cascodes at full density, because the doubled ones lowered the
  folding pole from 351 to 300 MHz at ss_hot (benches/ota_char.sp), and raise vbpc instead with a
  stronger diode (1 um), which lifts the folding nodes by about 50 mV. The vbnc diode is 0.85 um.
  OTA2's NMOS cascodes and sinks run at the same half density, because both OTAs share vbnc and
  vbcm.

The swing was then 0.378 V a side at ss_hot and 0.457 V at ss_cold (swing bench, schematic), and
it is an own row of the sign-off at every corner. With OTA1 at 20 fingers and its core extracted
it reads 0.379 V at ss_hot, and OTA gain stays 61.4 dB or more (README results, clean-clone CI of
commit ce3671a).

## Sampling switches in the dead zone at ss_cold

At ss, 1.62 V and -40 C a transmission gate passes 0.9 to 1.1 V only in weak inversion. The new
sampling bench (benches/sampling.sp) samples every switch at the moment its top plate starts to
open, over its signal range and after either earlier level. On the first cut it gave, at ss_cold,
7.4 mV on the int1 input (4/8 um), 47 mV on the self-test short (2/4 um), 41 mV on int2's y1
switch (2/4 um) and 44 mV on C2b's return to vcm (1/2 um). At tt all four were under 0.07 mV.

The first version of the bench read 15 mV at tt on every switch. It sampled at the 50 % point of
p1e, when the top-plate switch's gate edge had already kicked the top plate, and through Cs1 the
bottom plate. It now samples 0.5 ns before p1e reaches 90 % or p1eb 10 %.

- With the int1 input at 16/32 um, the self-test at 8/16 um, int2's y1 switch at 8/16 um and
  C2b's at 8/16 um, ss_cold gave 0.023, 0.25, 0.79 and 0.091 mV.
- The self-test short and int2's y1 switch went to 16/32 um as well: 0.035, 0.013, 0.046 and
  0.065 mV at ss_cold, and no more than that at the other corners.

A bootstrapped gate was not needed. Every switch in the list is bottom-plate, so its larger charge
injection does not reach the integrated charge.

On the extracted core the int1 input switch missed again: 0.48 mV at ss_cold, for an input of
0.95 V (the first clean-clone CI run of this change, commit 203cdc4). The drawn switch has each
finger on its own diffusion, and cs1bp carries 93 fF of wiring and junctions. At 24/48 um it read
0.089 mV, and at 32/64 um 0.026 mV, with the self-test short at 0.052 mV (sampling bench, ss_cold,
extracted). The switch is now 32/64 um.

## Runs asked for by the design review

These were run on the schematic with `make review-timing`, `make review-swing` and
`make review-startup` (benches/review.toml), after the fixes above.

| run | corner | result |
|---|---|---|
| non-overlap, phase 1 to 2 and 2 to 1 | ff_cold | 0.86 ns, 0.86 ns |
| non-overlap, phase 1 to 2 and 2 to 1 | ss_cold | 1.75 ns, 1.87 ns |
| early-phase lead, p1e and p2e | ff_cold | 0.35 ns, 0.33 ns |
| early-phase lead, p1e and p2e | ss_cold | 0.69 ns, 0.64 ns |
| clock rise to dout | ff_cold | 2.15 ns |
| clock rise to dout | ss_cold | 4.55 ns |
| OTA1 swing a side at -6 dB gain | ss_hot | 0.32 V (aim 0.35 V) |
| OTA1 swing a side at -6 dB gain | ss_cold | 0.42 V |
| output CM, clock starting 0.5 us after en, int1 and int2 | tt | 7.3 mV, 6.3 mV |
| same | ss_hot | 3.4 mV, 3.9 mV |
| same | ss_cold | 5.6 mV, 4.9 mV |
| same | ff_cold | 23.2 mV, 18.2 mV |
| bias lines 0.5 us after en, against their final values | all | under 0.014 % |

These runs were made on the first cut, before the repairs that followed. With the clock starting
late, the 12-cycle reset ends 1.25 us after en, inside the row's window, and the first cycles
after it left int1's common mode 23 mV off at ff_cold. The swing and the late-clock start-up
became own rows of the sign-off (ota1_swing_high and _low, startup_late_clock and _int2), so their
current figures are those of the README's results table. The clock-to-dout figures above are
timed from the clock source to the latest change of dout; the earliest and latest change from the
clk pin, which the controller's constraints use, are in "dout taken on the falling edge" below.

## Optimiser current search stopped early

A check added on the optimiser's last step showed that its twelve rounds of current scaling had
not settled: OTA1's last step was 0.95. Starting at a quarter of the budget, the crossover bound
holds tau up, so the steps shrink slowly. It now runs forty rounds and fails unless both last
steps are within 1 %. The chosen values in the capacitor table did not change; only its
continuous answer moved, to tails of 24.0 and 17.7 uA.

## The drawn first integrator

`layout/caudsm_int1.tcl` draws the cell from three parts, each a proc in its own file: the
switches, the capacitor array and the OTA. Every Cint1, Cs1, CMFB sense and refresh unit is one
cap_mim_m3_1 of 5 x 5 um in a single array with a ring of grounded dummies, and every net of the
array keeps its centroid at the array's centre. The input pair is A B B A with a dummy finger at
each end. The first drawing placed the three parts side by side under one wide channel of
straight metal3 tracks. The notes below follow that drawing, and "Mirrored halves" gives the
present one.

The first join settled to 1.6 % at ss_cold and 2.4 % at ss_hot (settle bench, extracted,
signoff/caudsm_int1.toml), against 0.05 % on the schematic. OTA1's unity-gain frequency at ss_hot
had fallen from 98 to 34 MHz (ota1_ph2 bench, extracted). The extraction showed the cause: the
two halves were coupled by 25.6 fF between vgp and vgn and 44.3 fF between y1p and y1n, which
count twice in the differential loop, and vgp carried 34 fF to ground against the 8 fF that the
wrapper had estimated.

- Grounded shield tracks between the halves of every pair in the joining channel, and empty
  tracks beside the summing nodes, removed the channel's share (tpp to vgn went from 12.2 to
  0.1 fF, vgp to ground from 34 to 43 fF with the shields, then back to 28 fF once the array
  was rewired).
- The capacitor array was rewired: each 2 x 2 block of Cint1 units strapped on metal4 with one
  metal3 sheet under it, one short metal4 line from each pin, and every crossing of the centre
  line in a corridor with a grounded shield between the halves. Every coupling between the
  halves is now under 0.6 fF in the array and under 1.3 fF in the whole cell.
- With the parasitics down, the settle bench gave 0.0075 % at tt, 0.39 % at ss_hot and 0.73 %
  at ss_cold. The extracted parasitics went into the optimiser's inputs (`wire_vg1`, `wire_tp1`,
  `wire_o1`, `wire_y1` in data/capopt_inputs.txt), and it asked for a 50 uA tail for OTA1
  (20 fingers) in place of 30 uA. Every OTA1 device was scaled with it: 0.0035 % at ss_hot, but
  still 0.28 % at ss_cold.
- The slow part at ss_cold was the CMFB capacitors' path to the output. In phase 2 each one is
  switched onto y1 through a 4/8 um gate, and y1 sits near 0.9 V in the settle step, inside the
  dead zone. Those four gates went to 12/24 um: 0.109 % at ss_cold (extracted).
- The joining tracks ran from the cell's left edge, where the ports were labelled, to their last
  pin. Each now runs from its net's first pin to its last, with the port label on it, which took
  tpp's ground capacitance from 24 to 16 fF: 0.072 % at ss_cold, 0.0088 % at ss_hot, 0.0014 % at
  tt and 0.0008 % at ff_cold (settle bench, extracted, `signoff sim` at commit 3bc8615).

The extracted netlist carries the MIM bottom plates (y1p has 47 fF to ground, cs1bp 37 fF), so
the wrapper `spice/caudsm_int1_wl.spice` no longer adds estimates.

### Mirrored halves

The drawing of commit 321c7f5 (147.5 x 156.9 um, 168.9 um tall since OTA1 went to 40 fingers in
commit 5efe82a) stacks the parts on one vertical mirror
axis: the switches at the top, turned upside down, a 14 um channel, the capacitor array, a 5.6 um
channel, and the OTA at the bottom. The old channel took about 82 um of the cell's 134 um height.
Each differential pair shares one channel level, its p track on one side of the axis and its n
track on the other, and every shared net (clocks, biases, vcmi, vcm, cmfb, vdda, vssa) spans the
axis evenly, with a pin at both edges of the switch row. Each side of the array holds one column
of sense units (CCP on the left, CCN on the right) that borders two Cint1 units of each half. The
two end dummies of the input pair are tied to tail, because on vssa they faced only the outer fa
strips and gave fa 3 fF more than fb.

The extraction gives these figures (`tclsh scripts/couplings.tcl
build/extracted/caudsm_int1_joined.spice`, which the own rows int1_clock_coupling and
int1_pair_vssa of caudsm_int1.toml read with limits of 0.01 fF and 1 fF):

| pair | to vssa, first drawing (fF) | to vssa, mirrored (fF) | to vssa, mirrored, OTA1 at 40 fingers (fF) |
|---|---|---|---|
| tpp, tpn | 16.58, 20.48 | 6.61, 6.82 | 6.61, 6.82 |
| vgp, vgn | 25.64, 30.84 | 15.39, 15.13 | 15.55, 15.28 |
| y1p, y1n | 39.44, 36.55 | 26.58, 26.71 | 26.58, 26.71 |
| oap, oan | 5.65, 5.42 | 2.63, 2.63 | 3.65, 3.65 |
| cs1bp, cs1bn | 25.36, 36.05 | 12.33, 12.33 | 12.33, 12.33 |
| cap, can | 25.38, 26.58 | 5.06, 5.06 | 5.06, 5.06 |
| cbp, cbn | 28.93, 28.50 | 6.49, 6.50 | 6.49, 6.50 |
| fa, fb | 5.20, 0.60 | 1.53, 1.08 | 1.62, 0.78 |
| na, nb | 7.85, 7.41 | 7.81, 7.81 | 15.11, 15.11 |

Every clock now couples equally to tpp and tpn and to vgp and vgn, to the printed 0.0001 fF
(largest couplings p2eb 0.41 fF to each top plate, p1eb 0.41 fF, rstb 0.39 fF to each virtual
ground). The first drawing's largest difference was 0.079 fF (p1b to tpn alone). What is left
between the halves comes from the A B B A input pair, which is common-centroid and so cannot be a
mirror image (vgp and vgn 0.26 fF apart, fa and fb 0.45 fF, 0.84 fF with the 24 um fingers of
commit 5efe82a), and from the corridor of the array, where each pair changes level at the axis
(tpp and tpn 0.21 fF apart).

## OTA2 against the capacitor table

With the CMFB sense capacitors counted (two units on each OTA2 output), the optimiser's
continuous answer for OTA2 is a 28.0 uA tail and no load capacitor, which the table rounds to
12 fingers. The schematic keeps 8 fingers (20 uA) and the 32 fF load that an earlier table asked
for, and the capacitor table shows both. On the built values the optimiser gives OTA2 4.50 ns
integrating at ss_hot, 1.5 times its 3 ns target, and the model benches simulate 5.37 ns. OTA2's
settling is not a row of its own, its errors reach the input divided by int1's gain, and every
OTA2 row is met with margin, so the table's answer was not followed.

## Offset bench

The offset bench (benches/offset.sp) reads int1's drift with the input shorted to vcm and the
DAC alternating, over 8 cycles, and refers it to the input through Cs1/Cint1. D runs 1, 0, 0, 1
rather than 1, 0, 1, 0: the plain alternation keeps y1 on one side of zero, where OTA1's finite
gain alone drifts it by 0.07 mV input-referred at tt. A +5 mV input read +4.98 mV (tt, no
mismatch, schematic). The comparator's offset comes from a ramp of 2.7 mV a cycle, and enters the
total divided by the loop's DC gain, so it adds at most 8e-6 of itself.

With int1 extracted and no mismatch, the first drawing read -1.31 mV at tt against -0.0006 mV on
the schematic. Its halves were not mirror images, and a few clock stubs crossed only the n side:
p1b, p2b and rstb coupled to tpn and not to tpp, and p2eb and p1eb differed by up to 0.064 fF
between tpp and tpn. Those couplings, not the unequal ground capacitance of cs1bp and cs1bn
(25.4 and 36.0 fF), set the offset. Three runs of the offset bench at tt on copies of that
extraction (commit 8499f00) show it:

| copy of the first drawing's extraction | offset (mV) |
|---|---|
| as extracted | -1.3055 |
| every clock's coupling to tpn and vgn set to its coupling to tpp and vgp | +0.0062 |
| cs1bn's capacitance to vssa set to cs1bp's | -1.3099 |

The drawing of commit 321c7f5 mirrors the halves (see "Mirrored halves"), and the bench reads
+0.0018 mV at tt on its extraction.

## vcmi range

vcmi has been a pin of its own since the first cut. The settle and startup benches were run once
at 0.65 and 0.75 V, at tt and ss_cold, with int1 extracted (`signoff sim signoff/caudsm_int1.toml
settle --at vcmi_level=...` and the same for startup with signoff/caudsm.toml).

| vcmi | corner | int1 settling error | int1 CM error | int2 CM error |
|---|---|---|---|---|
| 0.65 V | tt | 0.0065 % | 11.1 mV | 3.8 mV |
| 0.75 V | tt | 0.0097 % | 15.0 mV | 3.6 mV |
| 0.65 V | ss_cold | 0.038 % | 6.8 mV | 4.9 mV |
| 0.75 V | ss_cold | 0.095 % | 15.5 mV | 3.7 mV |

Every figure holds its row's limit (0.2 % and 20 mV). At 0.65 V the OTAs' DC gain falls below the
60 dB row at ss_cold, so the range starts at 0.70 V. The loop-gain benches at ss_cold on commit
9b5dd80 (`signoff sim signoff/caudsm.toml ota1_ph1 --corner ss_cold --at vcmi_level=0.65,0.7`,
and the same for the other three) read 58.8 and 58.9 dB for OTA1 on phases 1 and 2 and 59.3 and
59.2 dB for OTA2 at 0.65 V, against 62.0, 62.0, 62.6 and 62.6 dB at 0.70 V. The output common mode
follows vcmi down, and the NMOS cascodes and sinks lose their headroom at the slow, cold corner.
Above 0.75 V the int1 common-mode error grows toward its limit, and the top-plate switches move
toward the dead zone.

## Crossed corners

Each block's shortest bench was run once, outside CI, at the eight corners where the
specification's ranges cross (`make review-crossed`, benches/crossed.toml). The sf and fs corners
take the kit's typical resistors and capacitors. int1's benches ran on its extraction at commit
3bc8615, before the int1 input switch went from 16/32 to 32/64 um. The clock generator, comparator and OTA2 benches ran earlier in this change on the same
clkgen, cmp, int2 and bias cells as now, with int1's schematic at 12 OTA fingers. OTA2's figures
moved by under 0.5 degrees when they were run again with the 20-finger OTA1.

| corner | settle (%) | OTA1 gain (dB), PM, CM PM (deg) | swing (V) | sampling input, self-test, y1, C2b (mV) | start-up int1, int2 (mV) |
|---|---|---|---|---|---|
| ss, 1.98 V, -40 C, RC high | 0.0053 | 63.3, 75.3, 91.0 | 0.457 | 0.009, 0.007, 0.081, 0.037 | 12.8, 3.9 |
| ff, 1.62 V, 125 C, RC low | 0.0096 | 62.5, 76.8, 92.9 | 0.385 | 0.005, 0.003, 0.012, 0.012 | 13.8, 5.2 |
| sf, 1.62 V, -40 C | 0.0081 | 65.1, 72.7, 92.7 | 0.463 | 0.010, 0.003, 0.039, 0.070 | 11.1, 8.9 |
| sf, 1.62 V, 125 C | 0.0077 | 63.6, 75.7, 91.3 | 0.384 | 0.004, 0.002, 0.020, 0.034 | 10.6, 9.0 |
| fs, 1.62 V, -40 C | 0.021 | 60.1, 78.1, 81.7 | 0.458 | 0.012, 0.001, 0.061, 0.046 | 17.1, 7.5 |
| fs, 1.62 V, 125 C | 0.0048 | 60.4, 79.4, 91.0 | 0.381 | 0.019, 0.004, 0.023, 0.021 | 17.5, 7.3 |
| ss, 1.62 V, 125 C, RC low | 0.0030 | 61.7, 77.7, 91.7 | 0.379 | 0.010, 0.003, 0.011, 0.018 | 14.4, 4.3 |
| ff, 1.98 V, -40 C, RC high | 0.0044 | 65.0, 74.1, 93.4 | 0.462 | 0.020, 0.002, 0.094, 0.072 | 15.4, 7.7 |

| corner | non-overlap (ns) | early lead (ns) | reset cycles | decision (ns) | clock to dout (ns) | OTA2 gain, PM, CM PM |
|---|---|---|---|---|---|---|
| ss, 1.98 V, -40 C, RC high | 1.14 | 0.42 | 12 | 0.76 | 1.42 | 64.0, 74.4, 78.6 |
| ff, 1.62 V, 125 C, RC low | 1.42 | 0.50 | 12 | 0.74 | 0.96 | 61.8, 75.5, 82.0 |
| sf, 1.62 V, -40 C | 1.82 | 0.61 | 12 | 1.02 | 1.30 | 62.5, 72.7, 80.0 |
| sf, 1.62 V, 125 C | 1.67 | 0.57 | 12 | 0.85 | 1.09 | 61.6, 75.4, 80.1 |
| fs, 1.62 V, -40 C | 1.52 | 0.55 | 12 | 0.93 | 1.58 | 62.4, 75.0, 66.3 |
| fs, 1.62 V, 125 C | 1.57 | 0.57 | 12 | 0.89 | 1.26 | 62.2, 77.1, 78.0 |
| ss, 1.62 V, 125 C, RC low | 1.85 | 0.64 | 12 | 1.02 | 1.42 | 62.2, 75.4, 78.9 |
| ff, 1.98 V, -40 C, RC high | 0.90 | 0.34 | 12 | 0.55 | 0.87 | 64.1, 74.4, 81.1 |

No block stopped working and no figure missed its limit. The thinnest margins are OTA1's gain at
fs and -40 C (60.1 dB on the extraction, against 60 dB), OTA2's common-mode phase margin at the
same corner (66.3 degrees) and int1's start-up common mode at fs (17.5 mV, against 20 mV). The
fast NMOS and slow PMOS of fs leave the NMOS cascodes with the least gain, so the next change to
OTA1's NMOS side must be checked there.

## The model and its parameters

model/caudsm_model.sv is the loop of the architecture, clock by clock, in volts: the comparator
decides at the clock rise on y2 less its threshold, int2 takes y1 in phase 1, and both integrators
step at the clock fall. Each integrator is a delayed SC integrator with finite gain A, feedback
factor beta and a parasitic Cp that stays at its virtual ground:

y[n+1] = (1 + (1 + Cp/Cint)/A) / (1 + 1/(beta A)) y[n] + (Cs/Cint) / (1 + 1/(beta A)) x[n]

with a slew-then-exponential settling residue on each step and a hard output limit. The input is
sampled through the RC of the source, switch and Cs1, starting from the DAC level that phase 2
left on Cs1's bottom plate. The model benches run their block decks through signoff's header and
netlist in each run (model/blocks.tcl), so every parameter is of that corner and mismatch sample:

| parameter | deck | how |
|---|---|---|
| gain1, gain2 | model_blocks.sp | open-loop gain at 1 kHz, from the virtual grounds to the OTA outputs, phase 2 |
| beta1, beta2 | model_blocks.sp | Middlebrook loop gain at 10 kHz over the open-loop gain, phase 2 |
| cp1_cint1, cp2_cint2 | model_blocks.sp | 1/beta - 1 of the same measure in phase 1, where only Cint and Cp stand at the virtual ground |
| tau1_ph2, tau1_ph1, tau2_ph2 | model_blocks.sp | 1/(2 pi f), f the loop's crossover on that phase |
| tau_in | model_blocks.sp | source, switch and Cs1 seen from vinp's source at 10 MHz, phase 1 |
| noise1, noise2 | model_blocks.sp | `.noise` at each OTA output in phase 2 (1 MHz to 10 GHz) with each device's part, referred as below, plus kT/C |
| slew1, slew2 | ota_char.sp | tail current over the load that tau = C/(beta gm) gives |
| swing1, swing2 | model_range.sp | open-loop output 6 mV past the OTA's own offset, the smaller polarity |
| t_integrate, t_sample | model/timing.sp | p2e falling less the later of p2 and p2e rising (p1 and p1e for sampling), at half the supply, from the clock generator |
| vref | model/timing.sp | half the difference of Cs1's bottom plates as p2e falls, after a decision of 1 and one of 0 |
| dout_delay | model/timing.sp | clock rise to dout at half the supply, the later of its rising and falling edge |
| offset1, offset_cmp | offset.sp | int1 drift with the input shorted, comparator ramp |
| capacitor ratios | the netlist | MIM area between the nets of Cs1, Cint1, C2a, C2b, Cint2 |

model/timing.sp runs the clock generator, comparator and DAC for three cycles, with MIM
capacitors of Cs1's and C2b's netlist area on the DAC and the top cell's wire loads on the clock,
decision and DAC lines. The integrators' switch gates are left off the phase lines: with both
integrators on them the operating point needed source stepping and the deck took 340 s at tt
instead of 6 s. Every analysis in model_blocks.sp solves its own operating point, which needs gmin
stepping on this fixture, so both loops are probed in one run for each injection, and the sweeps
take 10 points a decade.

The noise is an estimate from `.noise`, because ngspice's devices are silent in transient. The
referral follows the charge. When phase 2 ends, the virtual ground carries the noise v_x, the
sampling capacitors leave with the charge Cs v_x, and that charge is what the integrator keeps
in error. Referred to the input through Cs it is v_x itself. For the OTA's own devices (and the
bias cell's) v_x is beta times their part of the closed-loop output noise. Switches, DAC and
references stand in series with Cs, reach the output through Cs/Cint, and refer back through
Cint/Cs. Phase 1 adds kT/C on each side of Cs1, and for int2 on C2a and C2b. int2's charge is
referred to its y1 input through C2a, so its OTA part is multiplied by (C2a + C2b)/C2a. model_blocks.sp
prints every device's part, blocks.tcl sorts the integrators' transistors by whether their gate
is a clock phase, and it stops if the parts do not add up to the total within 1 %.

At tt (model_sndr on commit 1d06c66, no mismatch, extracted int1):

| | int1, input-referred (uV) | int2, referred to y1 (uV) |
|---|---|---|
| OTA and bias, at the output | 357 | 532 |
| switches, DAC, references, at the output | 82 | 163 |
| OTA part, times beta (and (C2a + C2b)/C2a) | 209 | 384 |
| series part, times Cint/Cs | 330 | 326 |
| kT/C | 288 | 353 |
| noise per sample | 485 | 615 |

The earlier referral multiplied the whole output noise by (1 - beta) Cint/Cs, which is beta only
when no parasitic stands at the virtual ground, and read 672 uV for int1. Flicker noise is left
out: the analysis starts at 1 MHz, because below it the fixture's 1 Gohm operating-point paths
dominate. int1's phase-1 output noise that C2a samples is also left out.

The other figures at tt from the same run: Cp is 0.38 Cint1 (152 fF, against the 94 fF input
capacitance that ota_char.sp reads, the rest being wiring and switch junctions of the
extraction) and 0.27 Cint2 (54 fF). The integrating phase lasts 29.4 ns and the sampling phase
29.7 ns, not the 27 ns that the model assumed. The DAC step on Cs1 reads 0.8999 V, and dout
follows the clock rise by 2.77 ns (fall) and 2.69 ns (rise), against the 8 ns assumed.

Two slips were found on the way, both in the first tt run of model_sndr. The feedback factor was
first read at 100 Hz and came out 0.93, because the 1 Gohm paths, not Cint, feed back there; at
10 kHz it reads 0.59, near the capacitor table's 0.65 less the extracted parasitics. The slew
rate was scaled by 1e-9 twice, so the model never settled and gave 26.8 dB; with the units mended
it gave 54.0 dB at tt against the ideal loop's 55.2 dB.

When model_count first ran model_range.sp on mismatch samples, sample 2 at tt read an int1 limit
of -0.96 V: the deck drove the virtual grounds 6 mV apart about vcmi, and OTA1's own offset in
that sample is -6.75 mV, so the output never changed side. The deck now finds each OTA's offset
first, with the virtual grounds following a twentieth of the output, and drives them 6 mV past it.
The nominal limits did not change (1.188 V), and sample 2 reads 1.190 V.

## Self-test count on the model

model_count runs every block deck of its corner and sample (model_blocks.sp, model_range.sp,
ota_char.sp, model/timing.sp and the offset deck) and the model with all of those parameters,
through the controller's own count (model/tb_count.sv with rtl/caudsm_selftest.sv). It also
prints the offsets for the offset_total row, so the mismatch runs of the offset deck are not made
twice. At tt with two mismatch samples (model_count on commit 1d06c66) the counts read 513 and 511, against
513 and 510 with the offsets alone (model_count on commit 7cca312).

The block decks add about 37 s of CPU to each model_count run at tt (133 s against 97 s, the mean
of two samples run one at a time, with one other simulation on the machine): model_blocks.sp
15 s, ota_char.sp 8.5 s, model_range.sp 6 s and model/timing.sp 5.5 s, the offset deck staying
the largest part at about 95 s. Two thirds of model_blocks.sp is the operating point that each of
its seven analyses solves again with gmin stepping. Over the 64 runs of the spec check and the
input-finger fault this is about 40 CPU-minutes more. model_sndr went from 120 s to 245 s at tt,
of which the 32 model lanes take about 50 s in Icarus and their 32 FFTs about 33 s.

With the input shorted the ideal loop idles in 1001, but not from every state: after a stretch
with a nonzero input it can settle into a longer pattern (for example 010101010011), and a right
window then reads 511 or 513. The controller's bench restarts the model from a fresh enable for
its 512 case.

The first CI run with the planted input-finger fault showed that the offset deck could not read
offsets above about 60 mV: it checked that y1 swung evenly about zero, and an offset's drift since
the reset tipped that check, so the deck printed its 999 mV placeholder, which model_count took as
an offset and counted 1024 (17 of the 32 runs). The deck now checks D's step alone (the two DAC
steps around cycle 14 must lift y1 by 0.225 to 0.675 V, 0.44 V when in step) and prints int1_ok,
and the model benches stop with an error when it is 0. The offsets of the unpatched design did not
change.

## SNDR against the 56 dB row (pending)

model_sndr drives the model with a -6 dBFS tone at bin 127 of a 2^15-point FFT (62.0 kHz, 0.45 V
differential), skips 256 cycles after the reset, and measures 32768 output bits with a Hann window
(scripts/spectrum.tcl): signal in the tone's bin and two either side, noise and distortion in
every other bin from 2 to 512 (250 kHz). The tone and window were chosen before the first result
and are the same at every corner.

One noise seed is not a figure: over 32 seeds at tt the model gave 53.3 to 55.6 dB (standard
deviation 0.49 dB). The bench therefore runs 16 seeds, 16 s + 1 to 16 s + 16 for the run's seed s
(SIGNOFF_SEED), in one Icarus run, and prints their median as sndr_db (spectrum::median, the
mean of the middle two). Beside it, ideal_sqnr_db is the median of the ideal loop on the same 16
seeds with a 0.1 uV input-referred dither, which keeps each seed's quantisation pattern apart.
The spectrum files for the plots are those of the seed nearest each median.

The three attempts below are the 16-seed median at tt with the block parameters of the model_sndr
run at tt on commit 1d06c66 (the charge-referred noise above), set into the model by hand:

| attempt | what changed | SNDR over 16 seeds (dB) | median (dB) |
|---|---|---|---|
| 1 | nothing: the circuit as built | 54.15 to 55.30 | 54.74 |
| 2 | thermal noise power halved, as Cs1, Cint1 and OTA1's current doubled would give at the same tau | 54.12 to 55.75 | 54.96 |
| 3 | no noise, only the ideal loop's 0.1 uV dither, gain, leak, settling, range, timing and offsets kept | 54.06 to 55.00 | 54.68 |
| | the ideal loop with its 0.1 uV dither | 54.47 to 55.95 | 55.16 |

Without any noise or dither, attempt 3 reads 54.43 dB on every seed, because each seed then
gives the same pattern. The earlier record of attempt 2 (+0.76 dB from halved noise, eight seeds
at ss_hot) was seed scatter: about +0.17 dB was to be expected from the noise power alone, and
the 16-seed medians move by +0.22 dB. Attempt 2 was evaluated on the model only and not built: it
would double int1's capacitor area and OTA1's current for 0.2 dB. Attempt 3 shows that the
thermal noise is not what keeps the circuit 0.4 dB below the ideal loop, and neither reaches
56 dB. The row stays pending with its best figure; the 60 dB stretch row is further out still.
The attempts ran outside signoff (Icarus with the 16-lane testbench, the parameters copied from
the run's log, seeds 17 to 32 as for SIGNOFF_SEED = 1).

The locked limits file names one record file for each of the three attempts, and signoff reads
them to report the row as unmet and recorded as out of reach. They were run again for those
files on commits 805ad0a and 82f3be4, each with its command (model/sndr_attempts.tcl and the
model_sndr bench):

| attempt | record | figure |
|---|---|---|
| 1, the ideal loop | doc/attempts/sndr_1_ideal_loop.md | median 55.10 dB over 73 tones from 15 to 156 kHz, 53.93 to 56.07 dB, one tone at 56 dB or more; 55.16 dB on the bench's tone |
| 2, the model as built | doc/attempts/sndr_2_as_built.md | 54.73 (ss_cold) to 54.96 dB (ss_hot) over the corners |
| 3, noise halved, then removed | doc/attempts/sndr_3_noise.md | 55.02 and 54.79 dB at ss_cold, against 54.73 dB as built |

The runs above on commit 1d06c66 and these agree: no attempt reaches 56 dB, and the loop's own
median does not either.

## Self-test controller

rtl/caudsm_selftest.sv takes st_start at a clock rise, raises st_short on the next falling edge
(a change at the rise would clip the clock generator's phase-1 sampling pulses for a cycle),
waits 32 cycles, adds dout on 1024 rises and drops st_short, which is high for exactly 1056
cycles. Counting the rise that takes st_start as cycle 0, the counted rises are 33 to 1056, the
start bit goes out in cycle 1056, the 11 count bits MSB first in cycles 1057 to 1067, and st_done
rises in cycle 1068. Yosys maps it to 150 cells, 38 of them flip-flops (one on the falling edge).

Because the shorted loop idles in 1001, a window off by a cycle still reads 512, so the
self-checking bench (benches/ctrl_bench_tb.sv) drives dout itself as well as through the model:
a single 1 in the first and in the last counted cycle, ones only just outside the window, all
ones and all zeros, and a seeded random pattern. The planted late-counter fault
(tests/faults/late_counter.patch, the count enabled a cycle after its stretch begins) fails 6 of
its 79 checks. An early enable was tried by hand and also failed 6, and three other window slips
failed 4 each, while the model's own 512 case passed under all of them.

The flow (flow/ctrl_flow.tcl) runs the stock OpenROAD-flow-scripts on sky130_fd_sc_hd at 62.5 ns,
repairing and timing the kit's ss_100C_1v60 and ff_n40C_1v95 libraries (synthesis stays on tt),
with a 5 % derate in the design's own SDC. OpenSTA takes one of -early and -late in each
set_timing_derate call, so the SDC has two lines. dout has the comparator's 8 ns as its input
delay, and the other ports 20 % of the period. The first settings closed with no violation, and
the slow and fast slacks are read from each corner's own timing of the finished design.

## Planted input-finger fault

tests/faults/input_fingers.patch wires the outer A finger of OTA1's A B B A input pair to M2, in
the layout and the schematic alike, so M1 has one 12 um finger against M2's three and LVS still
matches. The offset deck reads 72.5 mV at tt, 59.0 mV at ss_cold and 63.8 mV at ff_cold (counts
554, 545 and 548), against the 37 mV that the design review expected from weak inversion. Two
things make up the difference: the pair is in moderate inversion (52.8 mV between the gates
balances it at tt, in a DC run of the pair alone), and the offset deck reads any pair offset
about 1.4 times larger (an ideal 52.8 mV source in series with M1's gate on the unpatched
extraction read 72.9 mV). The likely cause of the factor is the stray capacitance at the top
plates, charged with Cs1 each cycle, but that was not checked.

The fault is aimed at its own row, selftest_count_nominal, which reads the same model_count bench
as the locked selftest_count row but without mismatch. signoff reruns a fault's row at every
corner and every sample, so on the sampled row the fault cost 32 model_count runs, nearly all of
the faults check's 9.4 minutes in the clean-clone run of adbad6b. The row without mismatch takes
four. With int1's joined extraction (below) the patched copy reads a count of 548 at ff_cold
(model_count, commit 8739718, run by hand on a patched copy), as the Magic extraction read
above.

## CI time

The first clean-clone run with the model and the controller took 35.3 minutes on 8 cores, 13 of
them in the faults check: signoff runs the planted faults last and gives each an equal part of
-j, so the input-finger fault's 32 mismatch runs went two at a time on an otherwise idle machine.
signoff also starts its runs in the order of the locked rows, so model_agree's four 160-cycle
transistor runs start after the 32 runs of model_count and finish last. Three changes followed:
the test runner starts signoff/caudsm.toml first with -j of one and a half times the cores (four
cores for each fault), and starts signoff/caudsm_int1.toml when the first has finished its spec
check, so that its settle runs fill the cores that the faults leave. model_agree's transistor
run allows 3 ns time steps between the clock edges: run from the CI's own decks at all four
corners, it gave the same ones as with the deck's 1 ns (86, 85, 85 and 86) in 4.7 to 7.1
minutes; 5 ns saved only another 5 % at tt and was not taken. The density row's own deck is
unchanged.

With these, commit 58b5ee1 took 30.8 minutes: the spec check 22.5 minutes, with model_agree's
ff_cold run alone for its last six, and the faults 7.6 minutes, with the analog configuration
done inside them. Each offset run took 80 to 130 s under that load, and 64 of them are made (32
for the count, 32 for the fault). The offset deck now allows 5 ns steps between the clock
edges: on four mismatch samples (tt, ss_hot, ss_cold and ff_cold) its offsets moved by at most
0.013 mV against the 0.5 ns steps, and the runs took 10 to 30 % less time. Commit ab050bb then
took 25.4 minutes in a clean clone (161 CPU-minutes): the spec check 19.0 minutes and the faults
6.0. The model's SNDR moved with the offsets' last digits (tt from 54.03 to 53.56 dB), as the
noise seeds move it (see the SNDR section).

With the repairs of the landed design's review in (the self-test path on transistors, the
start-up mismatch samples, the block decks in every model_count run and the clocked OTA benches),
the clean-clone run of commit c347313 spent 56 minutes in the spec check of signoff/caudsm.toml
alone, although the whole-modulator decks and the offset deck now run about twice as fast (see
"Step control of the long transients"). Under that load dc_density, model_agree and selftest_tr
at ff_cold ran past their 20-minute time-out, and they now have 60 minutes. The budget of 30
minutes and 180 CPU-minutes is not met, and the current commit's CI time was not measured.

The clean-clone run of adbad6b took 39.1 minutes and 246.6 CPU-minutes, 29.4 of them in the spec
check of signoff/caudsm.toml and 9.4 in its faults. Five changes followed, each in a section of
its own:

- The planted input-finger fault is aimed at the own row selftest_count_nominal, four model_count
  runs in place of 32 ("Planted input-finger fault").
- The configurations simulate int1's extraction with its parallel fingers joined, 62
  transistors in place of 260, which makes every run that holds int1 faster ("Joined fingers in
  int1's extraction").
- The test runner starts every configuration at once, signoff/caudsm.toml with -j of the cores
  and signoff/caudsm_int1.toml with a quarter of them. Eight copies of one deck run side by side
  took 38.4 CPU seconds each on average, and ten took 40.5, so the two configurations' ten jobs
  on eight cores cost about 5 % more CPU time while both run.
- signoff starts its runs in the order of the rows that read them, the locked rows first, which
  two runs of `signoff sim` with -j 1 showed (power ran before selftest_tr and before dc_density,
  whichever was named first). The own rows of selftest_tr and of the start-up mismatch samples,
  the longest runs after the locked rows, now come first among the own rows.
- The settle bench takes steps of up to 0.25 ns ("Step control of the long transients").

The table gives the CPU time of every run of the clean-clone runs of a062424 (the first four
changes) and e90aeac (all five), as `tclsh scripts/run_cost.tcl watch` read it from /proc once a
second while `.ci/run` went, summed by `table`. Builds, signoff itself, DRC, LVS and extraction
are not in it, and a process shorter than a second may be missed.

| configuration | phase | bench | runs | CPU s a run, a062424 | CPU min, a062424 | CPU s a run, e90aeac | CPU min, e90aeac |
|---|---|---|---|---|---|---|---|
| caudsm | spec | model_count | 36 | 28 to 83 | 26.8 | 25 to 90 | 25.2 |
| caudsm | spec | startup | 20 | 80 to 140 | 34.5 | 62 to 102 | 25.1 |
| caudsm | spec | model_agree | 4 | 162 to 699 | 21.1 | 146 to 497 | 16.5 |
| caudsm | spec | selftest_tr | 4 | 169 to 710 | 21.0 | 144 to 488 | 15.8 |
| caudsm | spec | dc_density | 4 | 171 to 550 | 18.4 | 124 to 510 | 15.3 |
| caudsm | spec | sampling | 4 | 237 to 280 | 17.2 | 149 to 179 | 10.7 |
| caudsm | spec | model_sndr | 4 | 128 to 154 | 9.2 | 102 to 135 | 7.8 |
| caudsm | spec | settle | 4 | 158 to 185 | 11.2 | 72 to 94 | 5.3 |
| caudsm | spec | startup_late_clock | 4 | 78 to 105 | 5.9 | 48 to 65 | 3.6 |
| caudsm | spec | ota1_ph2 | 4 | 27 to 63 | 2.5 | 26 to 57 | 2.4 |
| caudsm | spec | ota2_ph1 | 4 | 30 to 78 | 2.9 | 28 to 54 | 2.4 |
| caudsm | spec | ctrl_flow | 1 | 154 | 2.6 | 136 | 2.3 |
| caudsm | spec | ota1_ph1 | 4 | 30 to 59 | 2.6 | 25 to 59 | 2.3 |
| caudsm | spec | ota2_ph2 | 4 | 37 to 72 | 3.2 | 25 to 55 | 2.3 |
| caudsm | spec | power | 1 | 103 | 1.7 | 101 | 1.7 |
| caudsm | spec | swing | 4 | 19 to 42 | 1.9 | 18 to 28 | 1.5 |
| caudsm_int1 | spec | settle | 4 | 156 to 204 | 11.6 | 69 to 93 | 5.2 |
| caudsm | fault input_fingers | model_count | 4 | 37 to 82 | 3.3 | 22 to 50 | 2.0 |
| caudsm | fault short_cascode | ota1_ph1 | 4 | 26 to 65 | 2.6 | 18 to 41 | 1.7 |
| all runs | | | | | 200.2 | | 149.0 |

a062424 took 29.4 minutes and 205.7 CPU-minutes (user plus system of `time bash .ci/run`) and
e90aeac 21.9 minutes and 154.1 CPU-minutes, both `57 passed, 0 failed`, run alone on the 8-core
machine with an empty HOME. Only the settle runs changed between the two, yet every deck that both
ran took 0 to 65 % more CPU time in the first run, so the machine's own speed moves a whole run by
that much. Both runs' figures are the same but for the settle rows.

The clean-clone run of 9cf2883, with both integrators' sense capacitors, the larger vbcm
replica, int1 drawn again and the self-test deck's damped integration, ended `64 passed, 0
failed` after 26.4 minutes and took 186.0 CPU-minutes, 3 % over the budget of 180. The run of
d51fdaa before it (four units a side as well, undamped self-test deck) took 28.3 minutes and
171.5 CPU-minutes with other simulations of this change on the machine beside it. Against e90aeac
(same watch and table):

| configuration | phase | bench | runs | CPU s a run, e90aeac | CPU min, e90aeac | CPU s a run, 9cf2883 | CPU min, 9cf2883 |
|---|---|---|---|---|---|---|---|
| caudsm | spec | startup | 20 | 62 to 102 | 25.1 | 71 to 128 | 31.7 |
| caudsm | spec | model_count | 36 | 25 to 90 | 25.2 | 24 to 87 | 25.7 |
| caudsm | spec | model_agree | 4 | 146 to 497 | 16.5 | 175 to 633 | 20.5 |
| caudsm | spec | selftest_tr | 4 | 144 to 488 | 15.8 | 190 to 635 | 20.4 |
| caudsm | spec | sampling | 4 | 149 to 179 | 10.7 | 221 to 255 | 15.6 |
| caudsm | spec | dc_density | 4 | 124 to 510 | 15.3 | 139 to 476 | 15.3 |
| caudsm | spec | model_sndr | 4 | 102 to 135 | 7.8 | 116 to 156 | 8.6 |
| caudsm | spec | settle | 4 | 72 to 94 | 5.3 | 89 to 120 | 6.6 |
| caudsm_int1 | spec | settle | 4 | 69 to 93 | 5.2 | 88 to 107 | 6.3 |
| caudsm | spec | startup_late_clock | 4 | 48 to 65 | 3.6 | 71 to 96 | 5.4 |
| caudsm | spec | ctrl_flow | 1 | 136 | 2.3 | 192 | 3.2 |
| caudsm | spec | swing | 4 | 18 to 28 | 1.5 | 34 to 63 | 2.8 |
| all runs | | | | | 149.0 | | 180.5 |

The controller's flow, which no change touched, took 41 % more CPU time, dc_density the same, and
the other decks 10 to 87 % more. The whole-modulator netlists gained two capacitor instances in
int2 and twelve MIM units in int1's array (eight sense units and four dummies), int1's extraction
has 43 fewer wiring capacitors, and the replica's devices grew without becoming more devices. In one pair of self-test runs side by
side at tt the damped rule took 204 CPU seconds against 214 undamped. How much of the rise is
the machine's speed and how much the new netlists was not split further. A second clean-clone
run, of fef13a8 (documents and plots changed since 9cf2883), ended `64 passed, 0 failed` after
25.1 minutes and 180.8 CPU-minutes. Neither run meets the budget of 180 CPU-minutes.

The whole-modulator runs at ff_cold take three to four times as long as at tt (dc_density 510
against 144 CPU seconds). The density deck's first 2.5 us at ff_cold took 55,295 Newton iterations
for 3306 time points, 17 a point, against 6.5 a point at tt and ss_cold, and every step control
tried there took between 121 and 165 s for those 2.5 us: ngspice's defaults with 1 ns steps,
chgtol 1e-13 alone and with trtol 14 at 1, 2 and 3 ns, reltol 2e-3, itl4 30, gmin 1e-11, looser
abstol and vntol, xmu 0.4 and gear. The clock generator alone, with the density deck's step control and en toggled, takes 20
iterations a point at ff_cold against 6.3 at ss_cold (54 against 9.4 s for 2.5 us), while the
comparator alone takes 2.2 against 0.9 s. The clock generator is made of delay chains of
minimum inverters whose internal nodes carry no wire capacitance in the schematic, which looked
a likely reason. A run of the clock generator alone (the timing bench's drive and loads, 2.5 us
with the density deck's step control, commit a01cc16) took 9.1 Newton iterations a time point at
ff_cold against 5.1 at ss_cold, and with 1 fF added from each of its 79 internal nodes to vssd
9.6 and 5.1, so missing wire capacitance is not the reason. The cause is still open, and the
ff_cold cost should be measured again when the clock generator is drawn.

The same clock-generator run on commit 0295502 took 9.1 iterations a point at ff_cold, 8.7 at
tt, 1.98 V, -40 C and at ff, 1.62 V, -40 C, and 5.1, 4.7 and 4.8 at ss_cold, at ff, 1.98 V,
125 C and at tt, so the excess goes with the cold temperature in the faster processes, not
with the supply. It is spread evenly over the run, counter and all, and the clock generator's
twelve nfet_01v8_lvt devices swapped for nfet_01v8 left it as it was (9.2 at ff_cold). The cause
is still open.

The clean-clone run of commit 0295502, with OTA1 at 100 uA and the new settle_loop bench, ended
`71 passed, 0 failed` after 12.7 minutes and 88.9 CPU-minutes. Three changes of that commit and
the one before it bear on the time: the settle bench takes its final value from the same
transient (0.014525 % against 0.01448 % at ss_hot in 0.7 of the CPU time), the start-up and
late-clock decks allow 2 ns steps, which moved their figures by at most 0.3 mV at the four
corners (2.17 against 2.05, 2.88 against 3.17, 2.46 against 2.47 and 6.15 against 6.15 mV for
int1 at tt, ss_hot, ss_cold and ff_cold) in 0.76 of the CPU time, and settle_loop adds four runs
of two whole-modulator transients of 2 us. The machine was fast on that day: the controller's
flow took 68 CPU seconds against 192 in the run of 9cf2883. The benches that both runs made
without a change in their decks (the OTA2 loop-gain benches, swing, model_sndr, dc_density,
model_agree, selftest_tr, sampling and model_count) took 0.46 of their CPU time in 9cf2883's run,
0.40 to 0.54 bench by bench, so on the machine of that day this run would have taken about
190 CPU-minutes, over the budget of 180.

| configuration | phase | bench | runs | CPU s a run, 0295502 | CPU min, 0295502 | CPU min, 9cf2883 |
|---|---|---|---|---|---|---|
| caudsm | spec | startup | 20 | 29 to 64 | 13.9 | 31.7 |
| caudsm | spec | model_count | 36 | 12 to 37 | 11.7 | 25.7 |
| caudsm | spec | selftest_tr | 4 | 70 to 336 | 9.2 | 20.4 |
| caudsm | spec | sampling | 4 | 120 to 129 | 8.3 | 15.6 |
| caudsm | spec | model_agree | 4 | 74 to 261 | 8.2 | 20.5 |
| caudsm | spec | dc_density | 4 | 70 to 210 | 7.2 | 15.3 |
| caudsm | spec | settle_loop | 4 | 66 to 86 | 5.1 | |
| caudsm | spec | model_sndr | 4 | 52 to 67 | 3.8 | 8.6 |
| caudsm | spec | startup_late_clock | 4 | 28 to 43 | 2.2 | 5.4 |
| caudsm | spec | settle | 4 | 22 to 29 | 1.6 | 6.6 |
| caudsm_int1 | spec | settle | 4 | 22 to 29 | 1.6 | 6.3 |
| caudsm | spec | swing | 4 | 16 to 26 | 1.4 | 2.8 |
| all runs | | | | | 84.6 | 180.5 |

The table comes from `tclsh scripts/run_cost.tcl watch` during that run and `table` after it;
the smaller benches are left out of it but counted in the total.

## dout taken on the falling edge

This replaces the capture and the input delay described under "Self-test controller" above. The
first controller added dout on the clock rise that also launches the next decision, so dout
changed just after the edge that sampled it. The SDC gave dout a single 8 ns input delay, which
OpenSTA used for setup and hold alike, and the hold check against that rise had nothing in it. The
real hold margin was the earliest clock-to-dout less the clock skew from the clk pin to the
controller's flops, and no check held that skew.

The earliest clock-to-dout had not been measured either. The timing bench prints the latest
change of dout over its cycles, and the 0.87 ns in the crossed-corner table above is the
comparator's own bench (cmp_timing), timed from the comparator's clock pin without the clock
generator, at its slowest decision. A copy of the timing deck of benches/review.toml (the deck
that `signoff sim benches/review.toml timing` writes, with its measures replaced, run outside CI)
timed every change of dout in cycles 14 to 23 from the 50 % crossing of the clk pin, with the
schematic cells of commit 7cca312:

| corner | earliest (ns) | latest (ns) | timing bench's clk_to_dout (ns) |
|---|---|---|---|
| tt | 2.57 | 2.82 | 2.92 |
| ss_hot | 3.66 | 4.00 | 4.10 |
| ss_cold | 3.91 | 4.27 | 4.37 |
| ff_cold | 1.94 | 2.08 | 2.19 |

The timing bench's own figure is timed from the start of the clock source's edge, so it reads
about 0.1 ns later. The same copy checked that dout holds its level from 20 ns after each rise to
the next rise, within 3.6 mV.

The controller now takes dout into a flop on the falling edge, in the middle of its valid window,
and adds that copy at the next rise. It counts the same 1024 decisions as before, with the same
st_short timing, and the count is also cleared in every settling cycle. The SDC gives dout
`-max 4.4` and `-min 1.9` ns, the bounds above rounded outward. With the capture on the fall,
setup is checked over half a cycle and hold against the fall before, and the routed controller
has 26.6 ns of setup slack and 32.8 ns of hold slack on dout at the slow corner (26.9 and 33.0 ns
at the fast one), by `report_checks` on the routed design of a flow run of commit cf30916. st_sdo is now
constrained to the falling edge, where the tester samples it.

The self-checking bench drives dout unknown from 1.9 to 4.4 ns after each rise and records the
decision at the fall. Two cases with ones at both ends of the window move the controller's clock
10 ns late, and dout 10 ns late, against the modulator's clock. The previous controller fails the
first of them (count 512 against 513), and the planted late-counter fault, rewritten for the new
code, fails 8 of the bench's 93 checks. The reset test ends with a whole self-test after the
resets, with dout all ones, and reads 1024 from st_sdo.

On commit cf30916, `make ctrl` passed (reset test 71 checks, bench 93 checks, no failures) and
`make flow` closed at
62.5 ns with no routing or antenna violation: setup slack 15.60 ns (slow) and 17.67 ns (fast), hold
slack 0.929 ns (slow) and 0.284 ns (fast), with the 5 % derate. Yosys maps the controller to 191
cells, 39 of them flip-flops (two on the falling edge).

## Self-test path on transistors

Until this bench, no whole-modulator run raised st_short: every such bench held st_level at 0,
the offset deck shorts the input pins outside the circuit, and the sampling bench raises st_short
for four cycles on the clock generator and int1 alone, from a source. Whether the loop, with the
controller driving st_short, really counts a shorted input was not shown anywhere.

benches/selftest_tr.sp runs the top cell with int1 extracted and the controller in ngspice's
d_cosim through Icarus (benches/selftest_cosim.sv sets its window to the density row's 32 settling
and 128 counted cycles; the controller's default stays 1024). The controller takes the clk pin's
node through an adc_bridge, and its st_short drives the top cell through 50 ohm from a
dac_bridge, as the fixture's source did. The input pins carry +0.30 V differential through 500 ohm
a side, so a density of 0.67 would mean that the input was not disconnected. The clock generator
releases its common-mode reset 1.2 ns after rise 11 after en (a 1.3 us run of the deck at tt with
the schematic cells), and the controller takes st_start at rise 12, so the counted decisions are those of cycles 44 to 171. The
deck stops after cycle 183, once the frame has been shifted out and read from st_sdo at the
falling edges, which takes 12 cycles beyond the window. The row's figure is the controller's own
count over 128, and a second row fails on a wrong frame, on st_short off its 160 cycles, or on a
count that differs from the ones that ngspice reads from dout.

Two things in ngspice needed care. With any XSPICE device in the circuit ngspice lowers trtol
from 7 to 1, which would give this deck a different step control from the density deck, so the
deck sets `xtrtol=7` and keeps the density deck's `.tran 1n` and KLU. The bridges and d_cosim
default to 1 ns delays: the input bridges are given 10 ps, and d_cosim's 1 ns is kept as the
controller's clock to output. In the first run the deck's checks read 115.2 for a count of 64,
because `>` in a `let` line is an output redirection in ngspice's control language: the deck
compares with `gt` and `lt`.

| corner | count | ones read from dout | density | frame errors | CPU time (s) |
|---|---|---|---|---|---|
| tt | 64 | 64 | 0.500 | 0 | 866 |
| ss_hot | 64 | 64 | 0.500 | 0 | 849 |
| ss_cold | 64 | 64 | 0.500 | 0 | 850 |
| ff_cold | 64 | 64 | 0.500 | 0 | 1055 |

These runs were made outside CI on commit cf30916, with int1 extracted and the other cells as
schematics. The CPU times are those of `signoff sim signoff/caudsm.toml selftest_tr --corner ...`
under `/usr/bin/time -v`, two runs at a time on a shared machine that ran the density deck at
about half its CI speed. At tt the density deck, run beside this one under the same load, took
738 s for its 10.2 us against 866 s for this deck's 11.6 us, so d_cosim adds about 3 % a simulated
microsecond and the frame's 12 cycles about 7 % of the run. At ff_cold signoff stopped the run at
its 20-minute limit, so the deck that signoff had written was run again with ngspice alone, which
took 18.7 minutes (the figures in the table). The bench has the density deck's 20 minutes, which
this load exceeds at ff_cold.

## Step control of the long transients

The whole-modulator transient is the longest run in CI: dc_density and model_agree at every
corner, selftest_tr at every corner, and the 23-cycle offset deck inside every model_count run.
ngspice's accounting (`rusage all`) on the first 2.2 us of dc_density at tt showed where the time
goes: 7034 time points, 1259 of them rejected, 4.3 Newton iterations a point, and 77 % of the CPU
time in device evaluation. With int1 extracted the netlist holds 611 transistors, 260 of them
int1's single fingers. The accepted points crowd at the clock edges (26 a cycle within 5 ns of
the rise, 25 within 5 ns of the fall), and the 1 ns print step, which ngspice also takes as its
largest step, fills the quiet parts of each phase.

Each option was tried on that 2.2 us deck, in batches run side by side so that they shared the
same load (CPU seconds, schematic cells with int1 extracted, tt):

| options | CPU (s) | time points | rejected |
|---|---|---|---|
| defaults, 1 ns largest step | 159 | 7034 | 1259 |
| reltol 2e-3 | 124 | 5100 | 573 |
| trtol 14 | 126 | 5075 | 562 |
| itl4 30 | 158 | 7034 | 1259 |
| abstol 1e-10, vntol 1e-5 | 156 | 7041 | 1267 |
| chgtol 1e-13 | 106 | 4088 | 376 |
| chgtol 1e-12 | 90 | 2945 | 2 |
| chgtol 1e-13, 3 ns largest step | 96 | 2904 | 371 |
| chgtol 1e-13, trtol 14, 3 ns largest step | 83 | 2440 | 264 |

The rejected points are truncation-error rejections (a higher iteration limit changed nothing),
and most of them come from small charges held to the default charge tolerance of 10 fC. Gear
integration was slower than the trapezoidal rule (897 against 591 CPU seconds for the whole deck
with 3 ns steps).

chgtol 1e-12 was dropped: it moved the density count at tt from 96 to 109 and an offset sample
from 2.61 to 3.19 mV. chgtol 1e-13 moved the offsets of two mismatch samples at tt by 0.020 and
0.004 mV (2.615 to 2.634 mV and -8.393 to -8.397 mV), in 0.56 to 0.58 of the CPU time. The
offset deck now runs with it. Its span was not shortened: read over the first and the second
four cycles of its 8-cycle window, the same run gives offsets 0.1 mV apart, so a 4-cycle span
would move the figure.

The start-up benches keep ngspice's defaults. Their figures read the common mode at the end of
each phase and its peaks to 0.1 mV, and with chgtol 1e-13 and 3 ns steps int1's figure at ff_cold
moved from 18.6 to 19.5 mV and int2's from 9.7 to 11.3 mV (startup bench, int1 extracted, commit
7cca312).

To see which step control is nearer the converged figure, the start-up deck ran at ff_cold
without mismatch with each setting and once with reltol 1e-4 and a 0.25 ns largest step (run by
hand through a scratch configuration on commit adbad6b, Magic's extraction of int1):

| step control | int1 (mV) | int2 (mV) | wall time, five runs side by side (s) |
|---|---|---|---|
| reltol 1e-4, 0.25 ns (reference) | 18.26 | 9.47 | 482 |
| defaults, 1 ns (the bench) | 18.57 | 9.73 | 242 |
| chgtol 1e-13 | 18.97 | 10.93 | 253 |
| chgtol 1e-13, trtol 14 | 16.09 | 10.80 | 265 |
| chgtol 1e-13, trtol 14, 3 ns | 16.17 | 12.54 | 254 |

The defaults are nearest the reference, 0.3 mV off, and every faster setting moves int1 or int2
by 0.4 to 2.5 mV, so the start-up benches keep them. At tt the fastest setting took 2215 time
points against 5897 and half the CPU time (rusage in a copy of the deck), but at ff_cold the runs
took the same time.

The settle bench took its largest step from the 0.1 ns print step. Its error, read by
interpolation 25 ns into the phase, was compared with 0.25 ns and 0.5 ns largest steps at the
four corners, and with reltol 1e-4 and 0.05 ns at tt (joined extraction, commit 5fd433a, one run
at a corner through a scratch configuration):

| largest step | tt (%) | ss_hot (%) | ss_cold (%) | ff_cold (%) |
|---|---|---|---|---|
| 0.05 ns, reltol 1e-4 | 0.00382 | | | |
| 0.1 ns (before) | 0.00337 | 0.01201 | 0.07658 | 0.00088 |
| 0.25 ns (taken) | 0.00326 | 0.01213 | 0.07671 | 0.00151 |
| 0.5 ns | 0.00207 | | 0.07676 | |

0.25 ns moves the error by at most 0.0006 % against the 0.2 % row and the 0.05 % stretch row.
Run side by side at ss_hot, ss_cold and ff_cold, it took 80 to 102 CPU seconds against 141 to
154 s. At tt the tighter run
lies 0.0004 % from the old setting and 0.0006 % from the new one, so the last digit of these
figures is below the simulator's own accuracy.

The sampling bench keeps its 0.2 ns step: at 0.3 to 1 ns the int2 and C2b tracking errors rose
from 0.03 to 0.05 mV to between 0.14 and 0.91 mV at tt and ss_cold. The power bench with the density deck's step control read 0.453 against
0.445 mW at tt, 1.7 % apart, in half the CPU time, and was left as it is. ngspice's device bypass
(`bypass=1`) made the density deck about 18 % faster at tt and ff_cold, but it moved the settling error at tt from 0.0034
to 0.044 %, the start-up figure at ff_cold by 1 mV and the self-test sampling error at ss_cold
from 0.052 to 0.134 mV, and the range deck could no longer balance OTA1 at tt.

The offset deck was tried with trtol 14 added, and with a 10 ns largest step as well, on two
mismatch samples at tt. The offsets moved by 0.04 to 0.05 mV and 0.01 to 0.02 mV, and the runs
were at most 8 % faster, so it keeps its settings.

dc_density, model_agree's transistor run and selftest_tr run with chgtol 1e-13, trtol 14 and
3 ns steps between the clock edges. The density count is not reproducible to the last decision
under any change of the step sequence, so these counts are not the same as before:

| run | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| defaults, 1 ns (CI of ab050bb) | 96 | 97 | 97 | 96 |
| defaults, 0.99 ns print step | 97 | 97 | 97 | not run |
| chgtol 1e-13, 3 ns | 98 | 96 | 96 | 97 |
| chgtol 1e-13, trtol 14, 3 ns (taken) | 98 | 97 | 97 | 97 |

A print step of 0.99 ns in place of 1 ns, with every tolerance at its default, moves the count at
tt by one. Comparing the decisions of the default run and the chgtol 1e-13 run at tt, y2 at the
clock rise already differs by 225 mV at the first counted cycle, so the two runs took different
but equally valid paths through the settling cycles. In the chgtol 1e-13 run y2 came within
0.2 mV of zero at the decision of cycle 46, far inside the comparator's own offset and noise. The
count over 128 cycles is therefore known to about one or two decisions, as the design review's
analysis of the ideal loop found (95 to 97 ones from any start state), and the density rows'
limits (92 to 99 ones) are judged at that resolution. The benches not named in this section keep
their step control, so their figures do not move.

selftest_tr also damps the trapezoidal rule (`xmu=0.4`). In the clean-clone CI run of d51fdaa
its frame check failed at tt: the controller counted 66 ones and the bench read 65 from dout. In
that deck dout rang by up to 50 mV around either rail with a 6 ns period, twice the 3 ns step,
which is the undamped rule's ringing, and in two of 160 cycles (y2 at -33 and +65 mV at the
decision) dout changed state 28 ns into phase 1, after the bench's read at 25 ns and before the
controller's capture. The same deck read 64 and 64 with `method=gear` (705 against 725 CPU
seconds at ff_cold) and 65 and 65 with `xmu=0.4` (204 against 214 s at tt), with dout within
1 mV of a rail at every read (runs on a clone of d51fdaa through a scratch configuration, two at a time).
The density and model_agree decks keep the undamped rule, and whether their counts carry such
flips was not checked.

Measured on dc_density at tt, with two or three other simulations on the 8-core machine, the
whole-modulator transient took 570 CPU seconds with the old step control (3.50 s a clock cycle
over the 163 cycles) and 261 s with the new one (1.60 s a cycle), 2.2 times faster. The
extraction's capacitance threshold was left as signoff sets it: 222 of int1's 605 extracted
capacitors are under 0.1 fF, but together they hold 15.8 of its 1808 fF, and signoff's
extraction is the netlist that the rows are judged on.

Sixteen copies of the first 1.5 us of the density deck, with the new step control, were run as
one batch at 4, 8 and 12 at a time on the 8-core machine, beside two or three other simulations:

| at a time | wall time (s) | CPU time (s) |
|---|---|---|
| 4 | 212 | 822 |
| 8 | 187 | 883 |
| 12 | 199 | 914 |

On a batch of equal runs, more runs than cores is 6 % slower and costs 3.5 % more CPU time. The
test runner still gives signoff one and a half times the cores, because signoff divides -j
equally among a configuration's planted faults, and with -j equal to the cores the input-finger
fault's 32 model_count runs would go two at a time at the end of the run.

## Joined fingers in int1's extraction

Magic extracts one transistor a finger, so int1's extraction holds 260 transistors where its
schematic has 61 devices with nf fingers, and the whole modulator simulates 611 transistors
instead of 412. The configurations now simulate signoff's own extraction with each set of
parallel fingers joined into one device (`make extraction`). scripts/join_fingers.tcl reads
build/extracted/caudsm_int1.spice from `signoff extract` and writes one device for every group of
fingers with the same gate, body, model, width and length between the same two nets. Alternate
fingers are drawn the other way round, so each finger's drain and source areas and perimeters are
added on their own nets and shared out again per finger. Every wiring capacitor stays as
extracted, and 260 transistors become 62.

The joined device keeps the finger's width in w and takes m and mult equal to the finger count.
The kit's corner shift of the threshold grows as w falls, so one device of the whole width with
nf fingers would take a smaller shift at ss and ff than the drawn fingers. m multiplies the
device, and mult sets the kit's mismatch sigma to that of the whole width, the sigma of the
fingers' mean. signoff matches the joined netlist against the schematic before it simulates it
(netgen: "Circuits match uniquely"), and caudsm_int1.toml still checks the layout itself with
both DRC decks and LVS.

Without mismatch the figures are the same. Each figure below comes from one signoff sim run at
one corner, the joined netlist through a scratch copy of caudsm.toml with the extracted key
(commit 5fd433a), Magic's extraction through caudsm.toml on the commits before it:

| bench, corner | Magic's extraction | joined |
|---|---|---|
| ota1_ph1, ss_hot | 61.6199 dB, 78.834 deg, 88.8179 deg | 61.6199 dB, 78.834 deg, 88.8179 deg |
| model_count, tt | offset -1.30549 mV, count 511 | offset -1.30549 mV, count 511 |
| model_count with the input-finger fault, ff_cold | count 548 | count 548 |
| settle, ss_cold | 0.07647 % | 0.07658 % |
| startup, ff_cold | int1 18.568 mV, int2 9.731 mV | int1 18.567 mV, int2 9.732 mV |
| dc_density, tt | 98 ones | 98 ones |

Run side by side in one batch, ota1_ph1 took 67 against 51 CPU seconds and settle 300 against
197.

The density deck at tt shows what the extraction costs the whole modulator. The three runs went
side by side on an otherwise idle 8-core machine (signoff sim, commit 5fd433a):

| int1 as | int1's transistors | whole modulator's transistors | CPU (s) | CPU a cycle (s) | ones |
|---|---|---|---|---|---|
| schematic (61 devices, 258 fingers) | 61 | 412 | 122 | 0.75 | 95 |
| Magic's extraction | 260 | 611 | 242 | 1.49 | 98 |
| extraction, fingers joined | 62 | 413 | 150 | 0.92 | 98 |

Joining gives back three quarters of what the extraction cost. The rest comes with int1's 605
wiring capacitors and its 48 capacitor units in place of 8 devices, and was not split further.

The five blocks still to be drawn hold 351 devices with 555 fingers, the clock generator alone
202 devices with 307 fingers. Drawn and extracted by Magic, the whole modulator would hold 813
transistors, about twice today's, and by the table above each whole-modulator run would take two
to three times as long, which would take CI far past 180 CPU-minutes. This is an estimate from
the table, not a run. The lever is the same script on every drawn block (it takes any
subcircuit), which keeps the transistor count near 413, so that only each block's wiring
capacitance is added. If that still breaks the budget, the next lever is the clock generator's
fast edges at ff_cold (see "CI time").

Under mismatch each joined device takes one draw where each finger took its own, so every
sampled figure is a new draw from the same distribution, and the sampled rows moved. On the first
two samples at tt the offset deck read -2.18 and 2.63 mV on Magic's extraction and -3.59 and
-0.40 mV joined. Over the CI run of e90aeac the sampled rows read as follows, against the last CI
runs on Magic's extraction:

| row | Magic's extraction | joined (e90aeac) |
|---|---|---|
| offset_total, 32 samples | -9.88 to 3.50 mV (c347313) | -8.87 to -0.0005 mV |
| selftest_count, 32 samples | 506 to 514 (c347313) | 506 to 512 |
| int1_startup_mismatch, 16 samples | 11.2 to 27.3 mV (adbad6b) | 11.3 to 29.9 mV |
| int2_startup_mismatch, ff_cold | 6.7 to 15.3 mV (commit 7cca312) | 5.96 to 17.5 mV |

One nominal figure moved by more than its last digit. startup_late_clock at ff_cold reads 18.62
mV on Magic's extraction and 19.07 mV joined (int2 13.87 and 13.92 mV), from two runs side by
side on commit e90aeac. The start-up figures move by that much under any change of the
simulator's path, as the step-control table shows, so the row keeps about 1 mV of margin at
ff_cold either way.

## Output common mode under mismatch

Each integrator's CMFB has a fixed sense capacitor from each output to cmfb (CCP and CCN, four
units in int1 and two in int2) and two refresh pairs that take turns. In each phase one pair sits
between (vcmi, vbcm) and takes the level shift, and the other sits between the outputs and cmfb
and hands that charge to the sense capacitors. The vbcm replica in caudsm_bias has four times the
fingers of the first design at the same density (10 uA in its output branch).

### The fault

With only the two refresh pairs, eight fixed-seed mismatch samples at ff_cold gave int1 15.1 to
27.3 mV against the 20 mV row (startup bench, extracted int1, commit 7cca312), and in the CI run
of e90aeac 11.3 to 24.9 mV at tt and 13.7 to 29.9 mV at ff_cold. Without mismatch int1 read
18.6 mV at ff_cold. The end-of-phase means split the error into a mean that alternated by phase
(-5.1 mV after phase 1, +6.9 mV after phase 2), a peak of +18.6 mV after each large step of int1,
and under mismatch a shift common to both phases and to both integrators, which pointed at the
shared vbcm.

The pairs were the only capacitance between the outputs and cmfb, and the sink gates (M9 and M10,
about 0.5 pF) sat on cmfb beside them. A pair of 106 fF therefore moved cmfb by a sixth of a
change of the output CM, and any change of cmfb while a pair was connected was paid for with that
pair's charge (pair A lost 6.4 mV while cmfb rose 0.9 mV in phase 2, ff_cold). The CM loop's time
constant is tau = C_L/(beta gm), with gm the sinks' and beta the outputs' share of the capacitance
on cmfb, so beta of 0.17 held OTA1's CM unity gain near 25 MHz (ota1_ph1, ff_cold, CI run of
e90aeac), while its differential loop ran at 140 MHz.

These variants kept the structure and changed a size. Each was run once at ff_cold without
mismatch (startup bench, extracted int1, commit 7cca312):

| variant | int1 worst (mV) | phase 1, phase 2 mean (mV) |
|---|---|---|
| as built | 18.6 | -5.1, +6.9 |
| bottom-plate reset switches at 0.42 um (a fifth) | 18.6 | -5.0, +6.9 |
| pair-to-cmfb switches on the early phases | 13.1 | -9.7, +1.5 |
| CMFB capacitors twice the area | 11.5 | -4.1, +5.1 |
| 500 fF added on cmfb | 13.4 | -1.2, +4.6 |
| sinks and replica sink at L = 0.5 um, same W/L | 18.7 | -11.9, +5.6 |
| sinks and replica sink at L = 2 um, same W/L | 8.6 | +4.0, +1.7 |
| OTA1 tail as an ideal 50 uA source | 17.0 | -12.7, +4.7 |

A replica with four times its fingers took the samples to 13.2 to 18.1 mV, but the late-clock
start-up then read 26.8 mV at ff_cold (CI run of c347313), so it was taken back at that time.

### The fix

Splitting each sink, with cmfb on a fraction f of it and the rest on vbcm, was rejected on paper.
The part on cmfb has f gm and f Cg, so tau = (C_L/gm)(1/f + Cg/Cs), which is never shorter than at
f = 1, and a given current mismatch needs 1/f times the shift of cmfb, which is the output CM
error. A fixed sense capacitor Cs on each output raises beta instead. With 2 x 212 fF in int1,
beta is 424/(424 + 106 + 500) = 0.41. The refresh pairs set the level and leave the charge of
their switches as an error of q over the pair's capacitance, whatever Cs is, so they and their
switches were kept as they were.

The sense capacitance was chosen on the schematic (startup bench, ideal capacitors in a copy of
both integrators' netlists, int2 at two fifths of int1's value, small replica, tree of commit
8499f00):

| sense capacitor a side, int1 | int1 ff_cold (mV) | int1 tt (mV) | int1 ff_cold, 8 samples (mV) |
|---|---|---|---|
| none | 13.7 | 4.4 | 10.4 to 19.6 |
| 200 fF | 6.8 | 1.0 | 3.8 to 13.8 |
| 400 fF | 5.6 | 1.3 | 2.3 to 14.0 |
| 800 fF | 80.3 | 61.6 | not run |

At 800 fF the common mode had not converged within the window. The cause was not looked into.
200 fF (four units) was taken, because 400 fF gained nothing under mismatch. What was left under
mismatch was the shift common to both integrators, with a sigma of 3.5 mV. The larger replica
was put back for it. With the sense capacitors it no longer slows the late-clock start-up:
4.4 mV at ff_cold on the schematic. Its devices are in the bias cell's schematic with their
reasons.

The figures with both changes, schematic of commit 529e8e2 and int1's mirrored extraction of
commit 321c7f5 (startup and startup_late_clock benches, one `signoff sim` run each):

| row | schematic | int1 extracted |
|---|---|---|
| int1_startup, tt / ss_hot / ss_cold / ff_cold (mV) | 0.89 / 1.51 / 2.11 / 4.55 | 2.10 / 2.88 / 2.37 / 5.57 |
| int2_startup (mV) | 0.37 / 1.25 / 1.80 / 2.37 | 0.71 / 1.45 / 1.89 / 1.61 |
| startup_late_clock, int1 (mV) | 1.22 / 3.45 / 4.38 / 4.42 | 4.51 / 3.39 / 2.62 / 11.27 |
| int1_startup_mismatch, 8 samples at tt and 8 at ff_cold (mV) | 0.50 to 6.68 | 0.99 to 9.00 |
| int2_startup_mismatch (mV) | 0.45 to 5.34 | 0.75 to 5.17 |

The sense capacitors load OTA1's outputs, and the settle bench shows it. With four units it reads
0.125 % at ss_hot and 0.099 % at ss_cold on the drawn cell (CI run of d51fdaa), against 0.012 %
and 0.077 % before, and 0.017 % at ss_hot on the schematic. The capacitor optimiser, given 265 fF
of CMFB load a side in place of its 53 fF, asks for 90 uA in OTA1's tail in place of 50 uA to
hold its 1.5 ns target (scripts/capopt_run.tcl on a copy of data/capopt_inputs.txt). Its inputs
were not changed then. They now count the sense capacitors, and OTA1 runs at the 100 uA that the
optimiser asks for (see "Settling on the loop's own steps"). Two units a side were also drawn and extracted, in a copy of commit d51fdaa
with sense_units 2 in layout/int1_caps.tcl and MF=2 in the schematic, and the four-unit column
comes from the same commit (one `signoff sim` run a corner, int1 extracted, other cells
schematic):

| int1 drawn, extracted | four units | two units |
|---|---|---|
| settle, ss_hot / ss_cold (%) | 0.125 / 0.099 | 0.028 / 0.044 |
| int1_startup, worst corner (mV) | 5.57 | 4.47 |
| startup_late_clock, ff_cold (mV) | 11.27 | 14.57 |
| startup_late_clock, ff_cold, 8 mismatch samples (mV) | 6.5 to 16.8 | 8.3 to 21.8 |
| int1_startup_mismatch, 16 samples (mV) | 0.99 to 9.00 | 1.33 to 7.77 |

Four units were kept. The settle row keeps 0.075 % of its 0.2 % and the late-clock row 8.7 mV of
its 20 mV, where two units leave 5.4 mV and one mismatch sample over the limit.

At a late clock start the first phase after the reset carries most of the error (-14.6 mV at
ff_cold with two units, -8.4 mV one phase later, decaying to the steady -1 to -4 mV within ten
phases). During the reset cmfb is held on vbcm, and at release it settles where the sinks need
it, 3.5 mV lower at ff_cold. The charge for that move of the sink gates comes out of the sense and
refresh capacitors, which multiplies it by 1 + Cg/Cs at the outputs. rstb also couples 0.69 fF
onto cmfb through the wiring of the CMFB reset switch, and its rise at the release adds about
4 mV with two units. Holding each OTA in a follower during the reset, so that the CM loop has
settled before the release, would remove the first part. It was not tried.

The CM loop is now faster. In the clean-clone CI runs of e90aeac and 9cf2883 (int1 extracted),
OTA1's CM unity gain in phase 1 went from 25.7 to 69.0 MHz at ff_cold and from 24.5 to 62.2 MHz at
tt, and OTA2's from 62.1 to 94.9 MHz and from 60.4 to 88.0 MHz. OTA1's CM phase margins moved
from 82 to 96 degrees to 83 to 85 degrees, and OTA2's from 68 to 84 degrees to 75 to 82 degrees.
The differential gain and phase margin barely moved (README, results table). The final CI run's figures are in the
README.

## Settling on the loop's own steps

The settle bench takes one step: the first integrating phase after the common-mode reset, the
input at +0.9 V and the DAC held at the other end, from y1 = 0 to 0.45 V differential. That step
ends in the middle of OTA1's range, and the bench builds the integrators without the top cell's
wires and the comparator. In the running loop the largest steps end near OTA1's swing: with
+0.855 V in (0.95 of full scale) the loop can take the step from 0.44 to 0.86 V differential in
loop cycle 2. On the circuit of commit b23d484 that step missed the 0.2 % row at ss_hot.

### The bench

benches/settle_loop.sp runs the whole modulator as the top cell builds it. The DC input is
applied in the last phase 2 of the reset, and the clock is held low from the first integrating
phase whose output has passed 0.75 V differential 21 to 24 ns into the phase, so that phase runs
on for the final value. It runs +0.855 V and -0.855 V, and the own row int1_settle_loop takes the
worse. The bench finds the phase itself because the first decisions after the reset are made on
y2 residues of about 50 uV: at ss_hot the largest step came in loop cycle 2, 3, 9, 10 or 11,
depending on the sign, on whether the input was there during the reset and on the circuit. With
the input there during the reset the largest steps in the first 16 cycles ended at 0.78 V. On the
circuit of b23d484 (int1 extracted, one run a corner):

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| settle_loop, worse sign (%) | 0.029 | 0.247 | 0.131 | 0.022 |
| step of the worse sign (V differential) | -0.37 to -0.79 | 0.44 to 0.86 | -0.44 to -0.87 | -0.46 to -0.86 |

With the input there during the reset the same circuit read 0.211 to 0.220 % at ss_hot on steps
that ended at 0.78 V, so the row would have caught the fault either way.

### The cause

At ss_hot the error of the 0.44 to 0.86 V step fell by half every 2 ns from 10 ns on, a time
constant of 2.9 ns, after about 8 ns of slewing in which the DAC kick held the virtual grounds
0.39 V apart (waveform of the settle_loop case, commit b23d484). The datasheet's model table of
that time gave 2.92 ns for OTA1 integrating at ss_hot, against the capacitor optimiser's 1.44 ns.
The optimiser's output load counted one CMFB refresh capacitor a side and left out the fixed sense
capacitors, four units (212 fF) on each OTA1 output and two on each OTA2 output, which load both
phases. Its int1 wiring inputs also came from the first drawing.

### The fix

The optimiser now takes the sense capacitors as inputs (sense1 and sense2 in
data/capopt_inputs.txt), the int1 wiring is read from the mirrored extraction (each net's wiring
to everything but the other plate of its own capacitor, y1 with the top cell's 15 fF), and the
OTA characterisation was made again on the built OTA. With the sense capacitors alone counted it
asked for 36 tail fingers. The first cut had 36, and its own extraction put 36 fF on each OTA
output in place of 20 fF, which moved the answer to 40 fingers (100 uA, a continuous 93.0 uA).
Every OTA1 device went to 40 fingers at the same density, the input pair to two 24 um fingers a
side, in the schematic and in the drawn cell (now 147.5 x 168.9 um). The capacitors did not change.
The capacitor table now reads the built values from the schematics beside the chosen ones, and
its OTA1 time constant at ss_hot, 1.43 ns integrating, is within a fifth of the 1.69 ns that the
model benches simulate.

In the clean-clone CI run of commit 0295502, int1_settle_loop reads 0.016 to 0.029 % and
int1_settle 0.011 to 0.019 % over the four corners, so the 0.05 % stretch row is met at every
corner. What is left at 25 ns is a slow part of about 0.02 % whose cause was not looked into.

### What it cost

- Power rose from 0.473 to 0.646 mW at tt.
- OTA1's phase margin at ff_cold fell from 76.2 to 68.8 degrees in phase 1 and from 78.4 to
  71.1 in phase 2, as the crossover rose to 165 MHz. The optimiser's bound puts it at 173 MHz
  against 202 MHz.
- The sink gates doubled with the current. At the release of the reset cmfb settles 3.8 mV below
  vbcm at ff_cold, and the charge for that move comes out of the sense capacitors, multiplied by
  1 + Cg/Cs. The late-clock start-up row went from 11.3 to 15.6 mV at ff_cold, and 8 mismatch
  samples at ff_cold outside CI (commit 5efe82a, `signoff sim` with a sampled copy of the row)
  read 2.2 to 21.7 mV, one of them over 20 mV, against 6.5 to 16.8 mV before. That bench has no
  sampled row. Two remedies were not tried: removing the replica's systematic 3.8 mV at ff_cold,
  which is also the steady output CM error after the release, and holding each OTA in a follower
  for the last cycles of the reset.
- The folding nodes fa and fb, on the longer input fingers, are 0.84 fF apart in capacitance to
  vssa, against the 1 fF of the own row int1_pair_vssa (0.45 fF before).
- The planted cascode fault still fails ota1_ph1_gain only at ss_hot (58.9 dB on the patched
  copy), and the input-finger fault gives 55 to 67 mV of offset and counts of 544 to 550.

## OTA benches at the circuit's own common mode

The loop-gain and swing benches hold each OTA's output CM with an ideal bench loop. That loop
used to hold it exactly on vcmi, while the SC CMFB leaves it several mV off and differently in
each phase, so the gain, the margins and the swing were read at a common mode that the circuit
never reaches, and the swing's two sides came out equal by construction.

The loop fixture (benches/loop_circuit.spice) now runs a short transient first whenever a bench
asks for it. The clock generator drives the integrators through switches that close only in a
transient, and the held levels drive them through switches that close only in DC and AC
analyses, so one netlist serves both. The transient starts from the fixture's operating point,
which already holds each CM near vcmi, runs eight clock cycles with the input at zero and D
running 1, 0, 0, 1 (both integrators stay within +-0.25 V), and reads each OTA's CM 1 ns before
the end of each phase, as the start-up bench does, averaged over the last four cycles. The bench
loop then holds each OTA at vcmi plus its own offset for the phase that the bench models, and the
operating point and AC analyses run as before. The transient uses KLU, and the reset before the
AC analyses goes back to the default solver, so the numerics of the AC part are unchanged.

The fixture's offsets agree with the start-up bench: at ff_cold they read -8.6 and +4.8 mV for
int1 at the end of phases 1 and 2 and +7.7 and +1.0 mV for int2, against -8.6, +3.2, +7.1 and
+0.7 mV in the start-up window.

The swing bench was first put on the loop fixture in the same way (see the end of this section),
but it could not be run in CI's time, so it keeps its own small circuit with the CM held on vcmi.
It now reads each side against the vcmi pin's voltage rather than a fixed 0.7 V, and its sweep
covers +-3 mV, which still holds the -6 dB points (at most +-0.9 mV) with margin and leaves out
the saturated points that cost most of its time.

The rows before and after, at the four corners (schematic cells around the extracted int1; before
from the benches of commit 7cca312, after from these benches with the larger vbcm replica), and
the offsets that the bench loop now holds (int1 at the end of phase 1 and 2, then int2):

| row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ota1_ph1_gain (dB) | 63.97 to 63.87 | 61.70 to 61.68 | 61.91 to 61.84 | 64.95 to 64.78 |
| ota1_ph1_pm (deg) | 75.4 to 75.4 | 78.8 to 78.8 | 77.2 to 77.2 | 73.2 to 73.3 |
| ota1_ph1_cm_pm (deg) | 92.8 to 92.9 | 88.9 to 88.7 | 83.8 to 83.3 | 95.5 to 95.9 |
| ota1_ph2_gain (dB) | 63.98 to 64.08 | 61.41 to 61.56 | 61.92 to 62.13 | 64.97 to 65.05 |
| ota1_ph2_pm (deg) | 78.1 to 78.1 | 82.1 to 82.1 | 81.5 to 81.6 | 75.7 to 75.7 |
| ota1_ph2_cm_pm (deg) | 92.2 to 92.0 | 87.9 to 87.7 | 82.4 to 82.4 | 94.9 to 94.8 |
| ota2_ph1_gain (dB) | 63.99 to 64.05 | 62.23 to 62.24 | 62.62 to 62.61 | 64.12 to 64.25 |
| ota2_ph1_pm (deg) | 74.3 to 74.3 | 77.0 to 77.0 | 74.8 to 74.8 | 72.8 to 72.7 |
| ota2_ph1_cm_pm (deg) | 80.4 to 80.3 | 75.4 to 75.4 | 68.0 to 68.0 | 83.0 to 82.9 |
| ota2_ph2_gain (dB) | 64.00 to 63.98 | 61.92 to 61.89 | 62.64 to 62.56 | 64.13 to 64.15 |
| ota2_ph2_pm (deg) | 85.6 to 85.6 | 89.7 to 89.7 | 90.7 to 90.6 | 83.3 to 83.3 |
| ota2_ph2_cm_pm (deg) | 82.9 to 82.9 | 80.3 to 80.3 | 74.2 to 74.1 | 84.2 to 84.2 |
| held offsets (mV) | -5.3, +5.5, +3.5, -1.0 | -1.3, +7.4, +0.7, -1.7 | -1.9, +6.3, -0.3, -2.2 | -8.6, +4.8, +7.7, +1.0 |

The swing rows were first read on the loop fixture, with the phase-1 offset held (before, the two
sides were equal by construction). These figures came from a version of the bench whose loop fed
the sink gates through 1 Gohm. At ff_cold that version needed gmin stepping at every sweep point
and had not finished after 20 minutes. A version with the loop through 1 kohm and a switch that
opens in the transient had not finished at tt or ff_cold after 15 minutes, and a higher DC
iteration limit (itl2 = 500) did not stop the gmin stepping. The swing bench therefore went back
to its own circuit, so its CM target is still vcmi and its two sides are still equal by
construction. The held phase-1 offsets (-1.3 to -8.6 mV over the corners) show how far the real
CM sits from that target. Taking the offset into the swing bench without the fixture is open.

| row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ota1_swing_high on the fixture (V) | 0.431 to 0.420 | 0.379 to 0.378 | not run | not finished |
| ota1_swing_low on the fixture (V) | 0.431 to 0.431 | 0.379 to 0.380 | not run | not finished |
| held offset (mV) | -5.2 | -1.2 | not run | -8.4 |

The transient costs time. Under the load of this machine an OTA loop-gain run took 45 to 140 s
against 12 to 19 s before. The fault check that reruns ota1_ph1 at every corner pays the same.

The clocked fixture first replaced the plain one in every bench that includes it, and that
included the model benches' benches/model_blocks.sp, which runs in every model_sndr, model_agree
and model_count run (72 times in CI). With the clock generator in the netlist each of its
operating points fell back to gmin stepping, and model_blocks went from 37 to 176 CPU seconds at
ff_cold (mismatch sample 1). The first clean-clone CI run of this change (commit d845989) was
stopped after 37 minutes, still in its spec check, with model_count runs of 200 to 690 s. The
fixture is now split in three files: benches/loop_core.spice holds the circuit, the probes and
the bench CM loops, benches/loop_circuit.spice adds the held levels through 50 ohm for the model
benches, and benches/loop_settle.spice adds the clock generator, the hand-over switches and the
transient for the OTA benches. On the split fixture model_blocks took 34 CPU seconds at ff_cold and
printed the same noise parts as the plain fixture to four digits, and ota1_ph1 at tt gave the
same 63.874 dB, 75.42 and 92.91 degrees as before the split.

## Range deck against the planted offset

The clean-clone run of commit c347313 ended after 78 minutes (456 CPU-minutes) with one planted
fault not caught: under the input-finger fault 14 of the 32 model_count runs stopped in
benches/model_range.sp, whose offset search fed a twentieth of the output back to the virtual
grounds, so OTA1's 52 mV offset needed about 1 V of output and the check that the output had
balanced failed. The search now feeds back half of the output. On that fault's tt sample 1 it
balanced at 52.2 mV with both output limits at 1.18 V. The full fault check was not run again.
