// caudsm modulator, real-number model

`timescale 1ns / 1ps

module caudsm_model #(
  parameter int  LANE  = -1,   // >= 0: take the seed from +seed<LANE>= instead of +seed=
  parameter bit  IDEAL = 1'b0  // keep the ideal parameters, with +dither= as int1's noise
) (
  input  logic clk,
  input  logic en,
  input  logic st_short,
  input  real  vin,
  output logic dout
);

  // Block parameters, ideal by default. The model benches set them with +name=value from block
  // simulations at the corner and mismatch sample of the run. Voltages are differential.
  real vref        = 0.9;    // DAC step, vrefp - vrefn (V)
  real cs1_cint1   = 0.25;   // Cs1 / Cint1
  real c2a_cint2   = 0.5;    // C2a / Cint2
  real c2b_cint2   = 0.25;   // C2b / Cint2
  real cp1_cint1   = 0.0;    // parasitic at int1's virtual ground / Cint1
  real cp2_cint2   = 0.0;    // parasitic at int2's virtual ground / Cint2
  real beta1       = 0.8;    // OTA1 feedback factor, integrating
  real beta2       = 0.57;   // OTA2 feedback factor, integrating
  real gain1       = 1e12;   // OTA1 DC gain (V/V)
  real gain2       = 1e12;   // OTA2 DC gain (V/V)
  real tau1_ph2    = 0.0;    // OTA1 closed-loop time constant, integrating (ns)
  real tau1_ph1    = 0.0;    // OTA1 time constant, sampling phase with int2's load (ns)
  real tau2_ph2    = 0.0;    // OTA2 time constant, integrating (ns)
  real slew1       = 1e12;   // OTA1 output slew rate (V/ns)
  real slew2       = 1e12;   // OTA2 output slew rate (V/ns)
  real t_integrate = 27.0;   // integrating time of phase 2 (ns)
  real t_sample    = 27.0;   // phase-1 time (ns)
  real tau_in      = 0.0;    // input switch and Cs1 time constant (ns)
  real swing1      = 1e12;   // int1 output limit (V)
  real swing2      = 1e12;   // int2 output limit (V)
  real offset1     = 0.0;    // int1 offset, referred to the input (V)
  real offset_cmp  = 0.0;    // comparator threshold (V)
  real noise1      = 0.0;    // int1 noise per sample, referred to the input, rms (V)
  real noise2      = 0.0;    // int2 noise per sample, referred to its y1 input, rms (V)
  real dout_delay  = 8.0;    // clk rise to dout (ns)
  int  reset_cycles = 12;    // common-mode reset after en rises
  int  seed        = 1;

  // loop state
  real y1, y2;               // settled integrator outputs
  real y1_sampled;           // y1 as int2 takes it at the end of phase 1
  real y2_seen;              // y2 as the comparator sees it at the clock rise
  real residue1, residue2;   // parts of the last step still settling
  real dac_last;             // DAC level left on Cs1's bottom plate by phase 2
  real v;                    // decision, +1 or -1
  logic shorted;
  int   reset_left;
  int   noise_seed;

  // finite gain: pole and coefficient of a delayed SC integrator
  real leak1, leak2, k1, k2a, k2b;

  initial begin
    if (!IDEAL) begin
      void'($value$plusargs("vref=%f", vref));
      void'($value$plusargs("cs1_cint1=%f", cs1_cint1));
      void'($value$plusargs("c2a_cint2=%f", c2a_cint2));
      void'($value$plusargs("c2b_cint2=%f", c2b_cint2));
      void'($value$plusargs("cp1_cint1=%f", cp1_cint1));
      void'($value$plusargs("cp2_cint2=%f", cp2_cint2));
      void'($value$plusargs("beta1=%f", beta1));
      void'($value$plusargs("beta2=%f", beta2));
      void'($value$plusargs("gain1=%f", gain1));
      void'($value$plusargs("gain2=%f", gain2));
      void'($value$plusargs("tau1_ph2=%f", tau1_ph2));
      void'($value$plusargs("tau1_ph1=%f", tau1_ph1));
      void'($value$plusargs("tau2_ph2=%f", tau2_ph2));
      void'($value$plusargs("slew1=%f", slew1));
      void'($value$plusargs("slew2=%f", slew2));
      void'($value$plusargs("t_integrate=%f", t_integrate));
      void'($value$plusargs("t_sample=%f", t_sample));
      void'($value$plusargs("tau_in=%f", tau_in));
      void'($value$plusargs("swing1=%f", swing1));
      void'($value$plusargs("swing2=%f", swing2));
      void'($value$plusargs("offset1=%f", offset1));
      void'($value$plusargs("offset_cmp=%f", offset_cmp));
      void'($value$plusargs("noise1=%f", noise1));
      void'($value$plusargs("noise2=%f", noise2));
      void'($value$plusargs("dout_delay=%f", dout_delay));
    end else begin
      void'($value$plusargs("dither=%f", noise1));
    end
    void'($value$plusargs("reset_cycles=%d", reset_cycles));
    if (LANE >= 0) begin
      if (!$value$plusargs($sformatf("seed%0d=%%d", LANE), seed)) $fatal(1, "no +seed%0d", LANE);
    end else begin
      void'($value$plusargs("seed=%d", seed));
    end
    noise_seed = seed;

    // y[n+1] = (1 + (1 + Cp/Cint)/A) / (1 + 1/(beta A)) y[n] + (Cs/Cint) / (1 + 1/(beta A)) x[n],
    // beta = Cint / (Cint + every capacitor at the virtual ground), Cp the part that stays there
    leak1 = (1.0 + (1.0 + cp1_cint1)/gain1) / (1.0 + 1.0/(beta1*gain1));
    leak2 = (1.0 + (1.0 + cp2_cint2)/gain2) / (1.0 + 1.0/(beta2*gain2));
    k1  = cs1_cint1 / (1.0 + 1.0/(beta1*gain1));
    k2a = c2a_cint2 / (1.0 + 1.0/(beta2*gain2));
    k2b = c2b_cint2 / (1.0 + 1.0/(beta2*gain2));
    clear_state();
    dout = 1'b0;
  end

  task automatic clear_state();
    y1 = 0.0;
    y2 = 0.0;
    y1_sampled = 0.0;
    y2_seen = 0.0;
    residue1 = 0.0;
    residue2 = 0.0;
    dac_last = 0.0;
    v = -1.0;
    shorted = 1'b0;
    reset_left = reset_cycles;
  endtask

  // Draw a Gaussian sample, Box-Muller on the seeded uniform generator
  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(noise_seed)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(noise_seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
  endfunction

  // Part of a step still unsettled after time t: slewing at rate sr while the step is larger than
  // the linear range sr*tau, then exponential settling.
  function automatic real unsettled(real step, real tau, real sr, real t);
    real size, t_slew;
    if (tau <= 0.0) return 0.0;
    size = (step < 0.0) ? -step : step;
    if (size <= sr * tau) return step * $exp(-t / tau);
    t_slew = size / sr - tau;
    if (t_slew >= t) return (step < 0.0) ? -(size - sr * t) : (size - sr * t);
    return ((step < 0.0) ? -1.0 : 1.0) * sr * tau * $exp(-(t - t_slew) / tau);
  endfunction

  function automatic real clip(real value, real limit);
    if (value > limit) return limit;
    if (value < -limit) return -limit;
    return value;
  endfunction

  // Decide at the clock rise, while int2 takes y1 and phase 1 samples the input
  always @(posedge clk) begin
    if (en && reset_left > 0) reset_left = reset_left - 1;
    if (en) begin
      v = (y2_seen - offset_cmp > 0.0) ? 1.0 : -1.0;
      dout <= #(dout_delay) (v > 0.0);
      shorted = st_short;
      y1_sampled = y1 - residue1 * $exp(-t_sample / ((tau1_ph1 > 0.0) ? tau1_ph1 : 1e-9));
    end
  end

  // Integrate the sampled input against the DAC at the clock fall
  always @(negedge clk) begin
    real u, y1_next, y2_next;
    if (!en) begin
      clear_state();
      dout <= 1'b0;
    end else if (reset_left == 0) begin
      u = shorted ? 0.0 : vin;
      if (tau_in > 0.0) u = u + (dac_last - u) * $exp(-t_sample / tau_in);

      y1_next = clip(leak1 * y1 + k1 * (u + offset1 + noise1 * gaussian() - vref * v), swing1);
      y2_next = clip(leak2 * y2 + k2a * (y1_sampled + noise2 * gaussian()) - k2b * vref * v, swing2);

      residue1 = unsettled(y1_next - y1, tau1_ph2, slew1, t_integrate);
      residue2 = unsettled(y2_next - y2, tau2_ph2, slew2, t_integrate);
      y1 = y1_next;
      y2 = y2_next;
      y2_seen = y2 - residue2;
      dac_last = vref * v;
    end
  end

endmodule
