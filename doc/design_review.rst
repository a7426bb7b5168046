Design review
=============

The plan was reviewed before any design work, by reading it against the requirements and working
concrete cases by hand. A second reading of the plan added row 9. Rows 10 to 15 come from a review
of the first cut, each found by a run outside the project and repeated here. Rows 16 to 29 come from
a review of the landed design, each repeated here with the shortest run that shows it. Each row gives the
failing case, how bad it is, the fix, and the test or run that now covers it. Runs named here are
in the README's results table or in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OTA current fixed at its budget while the capacitors sit at their floor: the loop crosses
       over above the folding-node pole and the phase margin falls to 17 to 38 degrees.
     - Breaks the phase-margin rows
     - The capacitor optimiser takes each OTA's tail current as a variable, holds every loop's
       crossover under 0.45 of the folding pole at ff_cold, and sets the current by the time
       constant targets (2 ns for OTA1, 3 ns for OTA2 at ss_hot). It added a 68 fF load to OTA2,
       whose phase-1 loop was otherwise too light.
     - The capacitor table (its constraint columns), ``make caps``; the ota*_ph* benches at every
       corner.
   * - 2
     - The DAC step kicks Cs1's top plate while an NMOS virtual-ground switch at ss_cold is near
       threshold. Simulation showed it worse than estimated: a 1 um transmission gate has about
       330 kohm at 0.9 V at ss_cold, so every switch near mid-rail was nearly open.
     - Breaks settling and density at ss_cold
     - The plan's fallback was taken: a lower common mode on its own pin, vcmi = 0.70 V, sets
       both OTAs' inputs and outputs, the top plates and the resets. Switches at low nodes are
       NMOS-heavy, switches at vrefp PMOS-heavy, and the virtual-ground gates have both sides at
       2 um.
     - The settle bench at every corner, printing both top-plate nodes; dc_density at every
       corner.
   * - 3
     - With the bias off while en is low, the CMFB capacitors hold nothing useful, and the output
       common mode is 27 to 75 mV off 1 us after en.
     - Breaks int1_startup and int2_startup
     - For 12 clock cycles after en rises, reset switches hold the virtual grounds and outputs at
       vcmi and the CMFB node at the bias replica's vbcm, so both capacitor pairs start charged
       right. The counter sits in the clock generator and clears while en is low. vbcm comes from
       a replica of an OTA output branch.
     - The startup bench at every corner (locked rows int1_startup and int2_startup), the own
       rows startup_late_clock and startup_late_clock_int2 (clock starting 0.5 us after en), and
       the own mismatch rows of R16, all in the README's results table.
   * - 4
     - A short cascode, meant as the circuit fault that moves a model figure, moves none at OSR 32.
     - The fault check would prove nothing
     - The model-moving fault is an OTA1 input device with fewer fingers than its twin; the short
       cascode is caught by the gain rows.
     - signoff's fault check: the input-finger fault (tests/faults/input_fingers.patch, OTA1's
       pair drawn B B B A in the layout and the schematic) fails selftest_count at every corner,
       and the short cascode (0.3 um, drawn in the schematic and the layout alike) fails
       ota1_ph1_gain.
   * - 5
     - With the input shorted the loop idles in the pattern 1001, so a counter enabled a cycle
       late still reads 512.
     - The logic fault would pass its bench
     - The self-checking bench drives dout itself with ones at the window's edges and checks the
       1056-cycle st_short pulse.
     - ctrl_bench (benches/ctrl_bench_tb.sv), whose directed cases catch the planted
       late-counter fault (tests/faults/late_counter.patch) in signoff's fault check.
   * - 6
     - Gate delays spread 2.3 to 3 times from ff_cold to ss_cold, so fixed non-overlap and
       clock-to-dout budgets fail at one end.
     - Degrades margin
     - Non-overlap of 0.8 to 3.0 ns at every corner, dout valid 8 ns after the clock rise.
     - The timing bench at ff_cold and ss_cold (``make review-timing``) and at the crossed
       corners (``make review-crossed``), recorded in the design notes. The non-overlap with the
       real switch loads is taken up again when the clock generator is drawn.
   * - 7
     - The swing budget was set at ss_cold only, but PMOS saturation voltages grow with
       temperature, so at ss_hot the gain sags at the y1 peaks.
     - Degrades margin
     - A swing of 0.35 V a side with every device saturated at both ss_hot and ss_cold. The
       first cut reached 0.32 V at ss_hot; the fix is row 11.
     - The own rows ota1_swing_high and ota1_swing_low at every corner (swing bench).
   * - 8
     - The CI budget counted four long transients where signoff makes nine, plus the model runs.
     - Degrades margin
     - Per-bench CPU budgets. The whole-modulator transients were made faster (R26), and CI's
       wall time and CPU time are recorded in the README for each landing.
     - The README's CI figures and the design notes' section on transient CPU time.
   * - 9
     - The settling error had no defined final value. Taking it at the end of the real phase
       halves the error, and taking it from the ideal Cs1/Cint1 step adds static gain and
       capacitor-ratio error to a correctly settled core.
     - Breaks the settle row's meaning
     - The settle bench takes the final value from a second run whose integrating phase is
       stretched to 200 ns, and divides by that step. The capacitor ratio is printed apart, as
       ``step_ratio``; an open unit capacitor is left to LVS and that figure.
     - The settle bench at every corner.
   * - 10
     - Transmission gates near mid-rail at ss_cold pass 0.9 to 1.1 V only in weak inversion. The
       int1 input switch kept 7.4 mV of its step, the self-test short 47 mV, int2's y1 switch
       41 mV and C2b's return to vcm 44 mV. The +0.45 V density input avoids the zone, but a
       -6 dBFS tone crosses it every cycle.
     - Degrades SNDR and the self-test offset
     - The four switches were widened (int1's input 32/64 um for its drawn wiring, the self-test
       short and int2's y1 switch 16/32 um, C2b's 8/16 um). They are bottom-plate switches, so
       their larger charge does not reach the integrated charge.
     - The sampling bench (own rows sampling_*) at every corner, int1 extracted.
   * - 11
     - OTA1 reached 0.32 V a side at ss_hot before its gain fell 6 dB, against the 0.35 V that
       the loop's y1 needs at -3 dBFS.
     - Degrades SNDR near full scale
     - The NMOS cascodes and sinks of both OTAs run at half the current density, with the vbcm
       replica to match, and the vbpc and vbnc diodes were resized to restore the margins.
     - The swing bench (own rows ota1_swing_high and ota1_swing_low) at every corner.
   * - 12
     - With the clock starting 0.5 us after en, int1's common mode was 23 mV off at ff_cold in
       the first cycles after the reset.
     - Degrades margin (a late clock at power-up)
     - No change aimed at it. After the OTA and switch changes it reads 18.6 mV at ff_cold.
     - The startup_late_clock bench (own rows for both integrators) at every corner.
   * - 13
     - vcmi had become a pin of its own with no stated range.
     - Missing information
     - The settle and startup benches were run at 0.65 and 0.75 V (design notes), and the
       README's port table gives the range.
     - The runs recorded in the design notes.
   * - 14
     - An ngspice output file (bsim4v5.out) was committed at the root.
     - Housekeeping
     - Removed, and ``*.out`` is ignored.
     - ``.gitignore``.
   * - 15
     - The specification's ranges cross at corners that the four locked ones leave out (slow
       and cold at 1.98 V, fast and hot at 1.62 V, sf and fs, passives against transistors).
     - Unknown until run
     - Each block's shortest bench was run at eight crossed corners (design notes). Nothing
       failed.
     - ``make review-crossed`` (benches/crossed.toml), run outside CI.
   * - 16
     - Under mismatch int1's start-up CM error read 15.1 to 27.3 mV over eight samples at ff_cold,
       against 20 mV. The two CMFB refresh pairs (106 fF each) were the only capacitance from
       the outputs to cmfb, beside about 0.5 pF of sink gates, and the small vbcm replica's own
       mismatch shifted both integrators' CM together.
     - Breaks the start-up rows under mismatch
     - A fixed sense capacitor from each output to cmfb in both integrators (4 units a side in
       int1, 2 in int2), which takes OTA1's CM unity gain from 26 to 69 MHz at ff_cold, and the
       vbcm replica at four times its fingers. The sizes and the variants run are in the design
       notes ("Output common mode under mismatch").
       The sense capacitors slow OTA1: the settle row reads 0.125 % at ss_hot against 0.012 %
       before, inside its 0.2 %.
     - Own rows int1_startup_mismatch (0.99 to 9.00 mV) and int2_startup_mismatch (0.75 to
       5.17 mV), eight samples at tt and ff_cold, and the locked start-up rows (at most 11.3 mV),
       in the clean-clone CI run of 9cf2883.
   * - 17
     - The gain, phase-margin and swing benches held each OTA's output CM exactly on vcmi, where
       the SC CMFB leaves it 1 to 9 mV off and differently in each phase, and the swing bench
       subtracted a fixed 0.7 V.
     - Margins read at a common mode the circuit never reaches
     - The loop fixture runs eight clock cycles with the clock generator before its operating
       point and holds each OTA at vcmi plus its own offset in the bench's phase. The swing bench
       reads against the vcmi pin, but still holds its CM on vcmi: on the fixture its DC sweep
       took over 20 minutes at ff_cold. That part is open.
     - The ota1_ph1, ota1_ph2, ota2_ph1 and ota2_ph2 benches at every corner, which print the
       held offsets; the swing bench.
   * - 18
     - int1's drawn halves were not mirror images. tpp and tpn had 16.6 and 20.5 fF to ground,
       vgp and vgn 25.6 and 30.8 fF, and the stubs of p1b, p2b and rstb crossed tpn alone, which
       gave a systematic offset of -1.31 mV at tt. The design notes blamed cs1bn's larger
       capacitance to ground.
     - Offset and CM error on every part
     - int1 drawn again on one mirror axis (147.5 x 156.9 um). Every clock couples equally to
       tpp and tpn and to vgp and vgn, and each pair's capacitance to vssa matches within
       0.46 fF. Equalising the clocks' couplings in a copy of the old extraction gave +0.006 mV
       and equalising cs1bn's capacitance -1.310 mV, and the notes now say so.
     - Own rows int1_clock_coupling and int1_pair_vssa of caudsm_int1.toml
       (scripts/couplings.tcl), in the clean-clone CI run of 9cf2883. The offset bench reads
       +0.0018 mV at tt on the new extraction (design notes, "Offset bench").
   * - 20
     - The model referred all noise to the input with one factor, (1 - beta) Cint/Cs, which read
       int1's noise as 672 uV a sample at tt where the charge left on the virtual ground gives
       485 uV. The leak left out the virtual ground's parasitic, and the DAC step, the phase
       times and dout's delay were constants (0.9 V, 27 ns, 8 ns against 0.900 V, 29.4 ns and
       2.8 ns measured at tt).
     - Model figures wrong, no row moved across its limit
     - OTA noise from ``.noise`` with each device's part, referred by beta, switch and kT/C noise
       by Cint/Cs, with kT/C of C2a in int2's noise. The leak has the parasitic term
       1 + (1 + Cp/Cint)/A. model/timing.sp measures the phase times, the DAC step at Cs1 and
       dout's delay in every model run.
     - model_sndr, model_count and model_agree at every corner (benches/model_blocks.sp,
       model/timing.sp).
   * - 21
     - sndr_db was one noise seed, which scatters from 53.3 to 55.6 dB at tt. The recorded gain
       from halving the noise (+0.76 dB) was seed scatter.
     - Misleading figure
     - sndr_db is the median over 16 seeds, printed beside the ideal loop's median with a 0.1 uV
       dither on the same seeds. The three attempts were recorded again on the median (design
       notes).
     - model_sndr at every corner; ``spectrum::median`` in tests/test_spectrum.tcl.
   * - 22
     - model_count kept every block parameter but the offsets ideal.
     - The count was not fully on the model
     - model_count runs every block deck for its own corner and mismatch sample. model_range.sp
       now finds each OTA's offset before it drives past it, after it read a negative swing on a
       mismatch sample.
     - selftest_count and offset_total, 8 samples at every corner.
   * - 23
     - The controller added dout on the clock rise that launches the next decision, with one
       8 ns input delay, so hold on dout was never checked. The real margin was the earliest
       clock-to-dout (1.94 ns at ff_cold) less the clock skew to the controller.
     - Breaks the self-test count if the skew exceeds that margin
     - dout is taken into a flop on the falling edge and that copy is counted. The count is
       cleared while settling. The SDC gives dout -min 1.9 and -max 4.4 ns from the measured
       clock-to-dout, and the datasheet says to sample st_sdo on the falling edge.
     - ctrl_bench (dout unknown from 1.9 to 4.4 ns after each rise, a late clock and a late dout),
       the flow's hold and setup checks, and the late_counter fault.
   * - 24
     - No whole-modulator bench raised st_short: st_level was 0 everywhere and the offset deck
       shorts the pins outside the circuit.
     - A break in the self-test path would pass every row
     - The selftest_tr bench runs the whole modulator with the controller in d_cosim (Icarus)
       driving st_short, +0.30 V on the input pins, and reads the controller's shifted count over
       the density window.
     - Own rows selftest_density (0.5 +- 0.03) and selftest_frame at every corner.
   * - 25
     - Documents out of date: rows 3 to 8 of this table, the design notes' table of review runs,
       the offset deck's ramp (2.7 mV a cycle, not 1.7), the datasheet's pin table without loads
       and sources, no section on the views or on using the model, and a loop-gain plot that did
       not say it shows beta A.
     - Missing information
     - Each was rewritten. The datasheet's pin table gives each pin's load and source from the
       power bench's pin currents, and the loop-gain plot script names beta A and marks each
       corner's phase margin. The plots were last made on commit 9cf2883.
     - The power bench (pin currents at tt), ``make plots``.
   * - 26
     - CI on a clean clone took 25 minutes and 161 CPU-minutes with int1 alone extracted, and
       under load dc_density ran past its time-out. Every block drawn next makes the
       whole-modulator runs slower.
     - Breaks landing (CI's time limit)
     - The whole-modulator decks take 3 ns steps between the clock edges with chgtol 1e-13 and
       trtol 14 (2.2 times faster at tt), and the offset deck chgtol 1e-13 (1.7 times). A batch
       test found -j above the core count no faster.
     - The README's CI figures and CPU seconds a cycle; the design notes' section on step
       control.
   * - 27
     - The locked file named the sndr row's three attempts in sentences where signoff reads the
       paths of three record files, so the row printed an error in place of its figure.
     - The row's figure was not reported
     - One record a file under doc/attempts/, each with its run and command: the ideal loop over
       73 tones (model/sndr_attempts.tcl), the model as built at the four corners, and the noise
       halved and removed at ss_cold.
     - The clean-clone CI run of e90aeac, whose spec check reports sndr as unmet and recorded as
       out of reach.
   * - 28
     - CI on a clean clone of adbad6b took 39.1 minutes and 246.6 CPU-minutes: 32 model_count runs
       for the input-finger fault alone, 260 single-finger transistors in int1's extraction, the
       analog configuration started only after the spec check, and the longest own rows last.
     - Breaks landing (CI's time limit on a 2-core machine)
     - The fault is aimed at an own count row without mismatch (4 runs), the configurations
       simulate int1's extraction with its fingers joined (62 transistors, the same figures
       without mismatch), every configuration starts at once, the long own rows come first and
       the settle bench takes 0.25 ns steps.
     - The clean-clone CI runs of a062424 (29.4 minutes, 205.7 CPU-minutes) and e90aeac (21.9
       minutes, 154.1 CPU-minutes), with every run's CPU time in the design notes ("CI time").
   * - 29
     - The settle bench's one step from the reset missed the loop's steps near OTA1's swing: 0.247 %
       at ss_hot.
     - Breaks int1_settle
     - The optimiser counts the CMFB sense capacitors; OTA1 at its 100 uA.
     - int1_settle_loop at every corner.
