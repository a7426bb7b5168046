// caudsm model with the self-test controller, input shorted

`timescale 1ns / 1ps

module tb_count;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst_n = 1'b0;
  logic st_start = 1'b0;
  logic dout, st_short, st_sdo, st_busy, st_done;
  logic [11:0] frame;
  int   model_ones = 0;

  caudsm_model dut (.clk(clk), .en(en), .st_short(st_short), .vin(0.0), .dout(dout));

  caudsm_selftest controller (
    .clk(clk), .rst_n(rst_n), .st_start(st_start), .dout(dout),
    .st_short(st_short), .st_sdo(st_sdo), .st_busy(st_busy), .st_done(st_done)
  );

  initial begin
    #0.1 clk = 1'b1;
    forever #31.25 clk = ~clk;
  end

  // release reset, enable, start once the common-mode reset is over
  initial begin
    #40 rst_n = 1'b1;
    #60.15 en = 1'b1;
    repeat (20) @(posedge clk);
    #5 st_start = 1'b1;
    @(posedge clk);
    #5 st_start = 1'b0;
  end

  // count the model's ones while the controller counts, as a cross-check
  always @(posedge clk) if (controller.state == controller.COUNT) model_ones += dout;

  // take the start bit and the 11-bit count from st_sdo, one bit a cycle
  initial begin
    wait (st_busy);
    @(negedge clk);
    while (!st_sdo) begin
      if (st_done) $fatal(1, "no start bit before done");
      @(negedge clk);
    end
    frame[11] = st_sdo;
    for (int bit_index = 10; bit_index >= 0; bit_index--) begin
      @(negedge clk);
      frame[bit_index] = st_sdo;
    end
    repeat (2) @(negedge clk);
    if (!st_done) $fatal(1, "done flag not raised after the count");
    $display("count = %0d", frame[10:0]);
    $display("model_ones = %0d", model_ones);
    $finish;
  end

  initial begin
    #(2000 * 62.5);
    $fatal(1, "no count within 2000 cycles");
  end

endmodule
