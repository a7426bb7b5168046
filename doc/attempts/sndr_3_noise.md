# SNDR attempt 3: thermal noise lowered, then removed

The model was rerun at the worst corner of attempt 2 (ss_cold) with both integrators' thermal
noise power halved, as doubling Cs1, Cint1 and OTA1's current at the same time constant would
give, and then with no thermal noise at all (a 0.1 uV dither keeps the seeds apart). Every other
block parameter was kept as attempt 2 read it. Halving the noise was evaluated on the model only
and not built, since it doubles int1's capacitor area and OTA1's current.

## Run

Commit 82f3be4, on the parameters that attempt 2's ss_cold run printed:

    tclsh model/sndr_attempts.tcl noise build/attempts/model_sndr/spec/model_sndr/ss_cold/command.log 1 build/attempts/noise_ss_cold_1
    tclsh model/sndr_attempts.tcl noise build/attempts/model_sndr/spec/model_sndr/ss_cold/command.log 0.5 build/attempts/noise_ss_cold_0.5
    tclsh model/sndr_attempts.tcl noise build/attempts/model_sndr/spec/model_sndr/ss_cold/command.log 0 build/attempts/noise_ss_cold_0

The third argument scales the noise power. At 1 the script gives back the logged figure, which
checks that it runs the model as model_sndr did.

## Figures

Medians over the same 16 seeds as attempt 2, -6 dBFS tone at bin 127:

| noise power | int1 / int2 noise a sample (uV rms) | SNDR median (dB) | 16 seeds (dB) |
|---|---|---|---|
| as built | 473.8 / 566.9 | 54.73 | 54.24 to 55.44 |
| halved | 335.0 / 400.8 | 55.02 | 53.76 to 55.51 |
| none | 0.1 / 0 | 54.79 | 54.25 to 55.50 |
| ideal loop | | 55.16 | |

Neither change reaches 56 dB. With no noise the model stays 0.37 dB under the ideal loop, so the
thermal noise is not what holds the circuit below the loop's ceiling, and the ceiling itself is
under the row (attempt 1).
