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

## Output swing at ss_hot

The OTA1 swing bench (`make review-swing`) reaches 0.32 V a side at ss_hot before the gain falls
6 dB, against the 0.35 V aim, and 0.42 V at ss_cold. Moving the output common mode down to 0.70 V
took the margin from the NMOS side. Raising it slightly, or lowering the sinks' saturation voltage,
is left to the corner work.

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

With the clock starting late, the 12-cycle reset ends 1.25 us after en, inside the row's window,
and the first cycles after it leave int1's common mode 23 mV off at ff_cold. The locked start-up
row (clock already running) is met; this case stays open for the corner work.

## Optimiser current search stopped early

A check added on the optimiser's last step showed that its twelve rounds of current scaling had
not settled: OTA1's last step was 0.95. Starting at a quarter of the budget, the crossover bound
holds tau up, so the steps shrink slowly. It now runs forty rounds and fails unless both last
steps are within 1 %. The chosen values in the capacitor table did not change; only its
continuous answer moved, to tails of 24.0 and 17.7 uA.
