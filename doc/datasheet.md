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
with switched-capacitor common-mode feedback. Their capacitors and OTA currents were chosen by an
optimiser that minimises the worst time constant tau = C_load/(beta Gm) of each clock phase
(doc/capacitors.md). The first integrator is drawn in Magic and every figure that involves it
comes from its extracted layout.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vinp, vinn | in | 0.9 +- 0.45 V | differential input, +-0.9 V full scale |
| vrefp, vrefn | in | 1.35 V, 0.45 V | DAC references, decoupled off chip (1 nF) |
| vcm | in | 0.90 V | input common mode, self-test short, C2b reference |
| vcmi | in | 0.70 V (0.65 to 0.75 V) | OTA common mode and top plates |
| ibias | in | 20 uA | bias current, sunk by an NMOS diode |
| clk | in | 16 MHz, 50 % | phase 1 while high, phase 2 while low |
| en | in | logic | low: bias off; after it rises, 12 cycles of common-mode reset |
| st_short | in | logic | high: the first integrator samples vcm instead of the input |
| dout | out | logic | the comparator's decision, valid 8 ns after the clock rises |
| vdda, vssa, vddd, vssd | supply | 1.62 to 1.98 V | analog and digital supplies |

The self-test controller, `caudsm_selftest`, is synthesisable logic that you place beside the
modulator:

| pin | direction | function |
|---|---|---|
| clk | in | the modulator's clock |
| rst_n | in | asynchronous reset, active low |
| st_start | in | starts a self-test, taken at a clock rise while idle or done |
| dout | in | the modulator's dout |
| st_short | out | to the modulator's st_short pin, changed on the falling clock edge |
| st_sdo | out | start bit, then the 11-bit count MSB first, one bit a cycle |
| st_busy | out | high from the start request until the last bit is shifted |
| st_done | out | high after the count has been shifted, until the next start |

## Operating conditions

| parameter | range |
|---|---|
| supply (vdda, vddd) | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| clock | 16 MHz, 50 % duty, edges of 0.2 ns through 50 ohm in the benches |
| input source impedance | 500 ohm a side in the benches |
| vcmi | 0.65 to 0.75 V |
| supply power | 0.445 mW at 1.8 V and 27 C |

The signed-off corners are tt (1.80 V, 27 C), ss_hot (ss, 1.62 V, 125 C), ss_cold (ss, 1.62 V,
-40 C) and ff_cold (ff, 1.98 V, -40 C), with the kit's high resistors and capacitors at the slow
corners and its low ones at ff_cold. The eight corners where the ranges cross were run once
outside CI, and their results are in the design notes.

## Operation

Hold en low while the supplies and the bias current settle. After en rises, the clock generator
holds both integrators in a common-mode reset for 12 clock cycles, then the loop runs. dout is the
decision taken at each clock rise and is valid 8 ns later. The ones density of dout follows the
input: (1 + u)/2 for a DC input of u times 0.9 V, so +0.45 V gives 0.75.

For a self-test, keep the modulator enabled and pulse st_start for one clock cycle. The
controller raises st_short on the next falling clock edge, waits 32 settling cycles, counts the
ones of dout over exactly 1024 cycles and drops st_short, which stays high for exactly 1056
cycles. It then shifts a start bit and the 11-bit count out on st_sdo and raises st_done. With
the input shorted the count is 512 plus the input-referred offset's share, about 0.57 counts per
millivolt of offset at the drift bench's reading. A count outside 502 to 522 fails the part.

## Performance

RESULTS

The source column says where each figure comes from. Transistor rows simulate the extracted
first integrator together with the schematics of the other five cells, with junction areas and
estimated wire loads. Model rows run the real-number model with block parameters simulated in the
same run, at that corner and mismatch sample. A range in a cell is the spread over the mismatch
samples.

## Model

`model/caudsm_model.sv` is the loop above, clock by clock, in volts. Each integrator has its
finite-gain leak, a slew-then-exponential settling residue and an output limit, the input is
sampled through the RC of the source and the switch, and the comparator has its threshold. Noise
is added a sample at a time from seeded Gaussian draws. Every model bench simulates its blocks in
the same run before it runs the model: the loop gain, feedback factor and crossover of each OTA
on its phase, `.noise` at each OTA output, the output limits, the tail currents, the input RC and
the offsets. The noise figure is an estimate from `.noise`, because ngspice's devices are silent
in a transient, and it leaves out flicker noise. The parameters of the last CI run:

PARAMETERS

The model's ones density agrees with the transistors' over the density row's window, at +0.30 V
(a density of 2/3, which has no short period), within the model_agreement row above.

## Plots

![Model output spectrum](model_spectrum.png)

The model's output spectrum at its worst corner, with the ideal loop's on the same tone and FFT.

![int1 settling](int1_settling.png)

The first integrator's settling error after the first integrating phase, with the worst step
(input at one end of full scale, DAC at the other), at each corner, from its extracted layout.

![OTA1 loop gain](ota1_loop_gain.png)

OTA1's differential loop gain and phase in the integrating phase, at each corner.

![caudsm_int1 layout](caudsm_int1_layout.png)

The drawn first integrator, 276 x 134 um: the OTA, the capacitor array and the switches.

## Unmet and open

UNMET
