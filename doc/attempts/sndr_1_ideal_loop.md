# SNDR attempt 1: the loop itself

The loop was run with every circuit parameter ideal: infinite gain, no settling, noise or offset,
and a 0.1 uV input-referred dither only to set each run's quantisation pattern apart. This is
the ceiling that any circuit of this second-order 1-bit loop at OSR 32 can reach on the sndr
row's measurement.

## Run

Commit 805ad0a, on the 2^15-point Hann FFT of model_sndr (signal in the tone's bin and two either
side, noise and distortion from bin 2 to 250 kHz, 256 cycles skipped after the reset):

    tclsh model/sndr_attempts.tcl tones build/attempts/tones

It runs the -6 dBFS tone (0.45 V differential) at the 73 odd bins from 31 to 319, 15.1 to
155.8 kHz, one dither seed each.

## Figures

| tone | SNDR (dB) |
|---|---|
| bench's tone, bin 127 (62.0 kHz), this run | 55.13 |
| bench's tone, median of model_sndr's 16 seeds (ideal_sqnr_db) | 55.16 |
| 73 tones, median | 55.10 |
| 73 tones, lowest | 53.93 |
| 73 tones, highest | 56.07 |
| tones at 56 dB or more | 1 of 73 |

The loop's own median is 0.9 dB short of the 56 dB row, so no circuit of this loop meets the row
at OSR 32. A third-order loop is the remedy, which the architecture leaves to later work.
