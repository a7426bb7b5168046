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

The first integrator is drawn (`layout/`) and signed off from its extracted netlist: every row
below that involves int1 simulates Magic's capacitance-only extraction of the layout, and the other
five cells are schematics with junction areas and the estimated wires of the top cell. RESULTS_RUN

RESULTS_TABLE

Figures not yet measured (the model, the self-test controller and its flow) are listed in
`signoff/pending` with their reasons, and CI prints that list.

![caudsm_int1 layout](doc/caudsm_int1_layout.png)

The layout above (246 x 134 um) is rendered from the built GDS by `make layout-png`: the OTA on the
left, the capacitor array in the middle, the switches on the right, and the joining tracks above
them. `signoff run signoff/caudsm_int1.toml` checks it with the kit's DRC decks, matches it against
the schematic with netgen, and settles it on its extraction.

## Set-up and use

caudsm needs `signoff`, the sign-off command installed on this kind of machine, together with
ngspice, xschem, Magic, netgen, KLayout, tclsh with tcllib, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

On a fresh machine, this runs the whole modulator at tt and prints its ones density for a +0.45 V
differential input:

    bash scripts/setup.sh && make density

This runs the tests, exactly as CI does (`.ci/run` calls it):

    bash scripts/setup.sh && make test

`make test` netlists the schematics, draws the first integrator, runs the script tests, then
`signoff run` on every configuration in `signoff/`, and ends with a line `N passed, N failed`.
CI_TIME

Other targets:

| target | does |
|---|---|
| `make netlist` | netlists `xschem/*.sch` into `build/xschem` |
| `make layout` | draws caudsm_int1 with Magic into `build/layout/caudsm_int1.gds` |
| `make layout-png` | renders the layout picture above from the built GDS (needs `$PYTHON_EXE` with the klayout module) |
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
| dout | out | logic | the comparator's decision, valid 8 ns after the clock rises |
| vdda, vssa, vddd, vssd | supply | 1.62 to 1.98 V | analog and digital supplies |

## Where things are

| folder | holds |
|---|---|
| `xschem/` | the six leaf schematics, with the reason for each size beside the device |
| `layout/` | the Magic Tcl that draws caudsm_int1: the joining script and its three parts |
| `spice/` | the top cell and the integrators' wrappers (int2's carries its estimated wires) |
| `benches/` | ngspice decks for the locked and own rows, the review's benches and the crossed corners |
| `scripts/` | the capacitor optimiser, the characterisation collector, the layout renderer and the tool set-up |
| `data/` | the optimiser's inputs and the OTA characterisation (generated, see its header) |
| `doc/` | the capacitor table (generated), the design review and the design notes |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | the script tests and the runner that CI calls |
