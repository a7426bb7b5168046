// caudsm self-test controller in ngspice

`timescale 1ns / 1ps

module selftest_cosim (
  input  logic clk,
  input  logic rst_n,
  input  logic st_start,
  input  logic dout,
  output logic st_short,
  output logic st_sdo,
  output logic st_busy,
  output logic st_done
);

  // the density row's window: 32 settling cycles, 128 counted
  caudsm_selftest #(.SETTLE_CYCLES(32), .COUNT_CYCLES(128)) controller (
    .clk(clk), .rst_n(rst_n), .st_start(st_start), .dout(dout),
    .st_short(st_short), .st_sdo(st_sdo), .st_busy(st_busy), .st_done(st_done)
  );

endmodule
