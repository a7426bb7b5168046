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

All figures below are from the schematic (transistor-level leaf cells with junction areas, plus the
estimated wire and MIM bottom-plate loads of the levels above). They were made by the sign-off run
inside `make test` (`signoff run signoff/caudsm.toml`) in a clean clone of commit d7d7bc6, and
again, with the same values, in clean clones of commits 20c26cd and d188e28. No block is drawn yet, so int1_settle is judged on
the schematic here.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| power | at most 9 mW | 0.34 |  |  |  |
| int1_settle | at most 0.2 % | 0.006 | 0.010 | 0.050 | 0.005 |
| ota1_ph1_gain | at least 60 dB | 65.2 | 64.2 | 64.7 | 63.8 |
| ota1_ph1_pm | at least 60 deg | 77.5 | 84.3 | 84.9 | 73.8 |
| ota1_ph1_cm_pm | at least 60 deg | 85.2 | 82.2 | 71.4 | 86.9 |
| ota1_ph2_gain | at least 60 dB | 65.2 | 63.9 | 64.7 | 63.8 |
| ota1_ph2_pm | at least 60 deg | 79.5 | 84.6 | 85.5 | 76.4 |
| ota1_ph2_cm_pm | at least 60 deg | 83.3 | 77.9 | 66.7 | 85.7 |
| ota2_ph1_gain | at least 60 dB | 65.1 | 64.0 | 64.5 | 63.7 |
| ota2_ph1_pm | at least 60 deg | 74.8 | 77.3 | 75.9 | 73.5 |
| ota2_ph1_cm_pm | at least 60 deg | 80.5 | 74.2 | 61.2 | 83.2 |
| ota2_ph2_gain | at least 60 dB | 65.1 | 63.7 | 64.5 | 63.7 |
| ota2_ph2_pm | at least 60 deg | 85.9 | 90.0 | 91.5 | 83.7 |
| ota2_ph2_cm_pm | at least 60 deg | 83.3 | 80.2 | 67.9 | 84.3 |
| int1_startup | at most 20 mV | 4.5 | 3.4 | 4.4 | 12.5 |
| int2_startup | at most 20 mV | 3.8 | 3.9 | 4.9 | 10.8 |
| density_tt | 0.72 to 0.78 | 0.750 |  |  |  |
| density | 0.72 to 0.78 | 0.750 | 0.750 | 0.750 | 0.750 |

Figures not yet measured (the model, the self-test controller and its flow, the extracted core)
are listed in `signoff/pending` with their reasons, and CI prints that list.

## Set-up and use

caudsm needs `signoff`, the sign-off command installed on this kind of machine, together with
ngspice, xschem, tclsh with tcllib, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

On a fresh machine, this runs the whole modulator at tt and prints its ones density for a +0.45 V
differential input:

    bash scripts/setup.sh && make density

This runs the tests, exactly as CI does (`.ci/run` calls it):

    bash scripts/setup.sh && make test

`make test` netlists the schematics, runs the script tests, then `signoff run` on every
configuration in `signoff/`, and ends with a line `N passed, N failed`. It took 25 minutes on 2
cores and 9.4 minutes on 8 (43 to 47 CPU-minutes), most of it in the four 160-cycle density runs.

Other targets:

| target | does |
|---|---|
| `make netlist` | netlists `xschem/*.sch` into `build/xschem` |
| `make caps` | rewrites the capacitor table from `data/capopt_inputs.txt` and `data/ota_char.txt` |
| `make ota-char` | re-measures the OTAs at ss_hot and ff_cold for the optimiser |
| `make review-startup` | start-up with the clock starting 0.5 us after en |
| `make review-timing` | non-overlap, early-phase lead and clock-to-dout at ff_cold and ss_cold |
| `make review-swing` | OTA1 output swing at ss_hot and ss_cold |
| `signoff sim benches/review.toml clkgen_timing` | the clock generator alone, every timing figure |
| `signoff sim benches/review.toml cmp_timing` | the comparator alone: decision time, kickback, offset staircase |

## Ports of the top cell

| port | direction | level | note |
|---|---|---|---|
| vinp, vinn | in | 0.9 +- 0.45 V | driven through 500 ohm a side in the benches |
| vrefp, vrefn | in | 1.35 V, 0.45 V | 20 ohm and 1 nF off chip |
| vcm | in | 0.90 V | input common mode, self-test short, C2b reference |
| vcmi | in | 0.70 V | OTA input and output common mode, top plates (see the design notes) |
| ibias | in | 20 uA | sunk by an NMOS diode |
| clk | in | 16 MHz, 50 % | phase 1 while high |
| en | in | logic | low: bias off; after it rises, 12 cycles of common-mode reset |
| st_short | in | logic | high: the first integrator samples vcm |
| dout | out | logic | the comparator's decision, valid 8 ns after the clock rises |
| vdda, vssa, vddd, vssd | supply | 1.62 to 1.98 V | analog and digital supplies |

## Where things are

| folder | holds |
|---|---|
| `xschem/` | the six leaf schematics, with the reason for each size beside the device |
| `spice/` | the top cell and the integrators' wire-load wrappers |
| `benches/` | ngspice decks, one for each bench named by the locked rows, and the review's benches |
| `scripts/` | the capacitor optimiser, the characterisation collector and the tool set-up |
| `data/` | the optimiser's inputs and the OTA characterisation (generated, see its header) |
| `doc/` | the capacitor table (generated), the design review and the design notes |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the script tests and the runner that CI calls |
