# SNDR attempt 2: the model as built

The model was run at each corner with the block parameters that its own block simulations give
at that corner (int1 extracted, the other cells as schematics): both integrators' gain, leak,
settling and slew, output limits, input RC, phase times, reference level, dout's delay, int1's
offset and the charge-referred thermal noise.

## Run

Commit 82f3be4, the sndr row's own bench at the four corners:

    signoff sim signoff/caudsm.toml model_sndr --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/attempts/model_sndr

Each figure is the median over 16 noise seeds (seeds 17 to 32) of the -6 dBFS tone at bin 127,
with the ideal loop on the same seeds beside it.

## Figures

| corner | SNDR median (dB) | 16 seeds (dB) | ideal loop (dB) |
|---|---|---|---|
| tt | 54.89 | 54.29 to 55.40 | 55.16 |
| ss_hot | 54.96 | 54.01 to 55.62 | 55.16 |
| ss_cold | 54.73 | 54.24 to 55.44 | 55.16 |
| ff_cold | 54.82 | 53.65 to 55.40 | 55.16 |

The worst corner is ss_cold at 54.73 dB, 1.27 dB under the row and 0.43 dB under the ideal loop.
