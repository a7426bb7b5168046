// caudsm model, ones density over the transistor bench's window

`timescale 1ns / 1ps

module tb_density;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic dout;
  real  vin = 0.0;
  int   first = 32;
  int   cycles = 128;
  int   ones = 0;

  caudsm_model dut (.clk(clk), .en(en), .st_short(1'b0), .vin(vin), .dout(dout));

  // clock from 0.1 ns, en at 100 ns, as the transistor bench drives them
  initial begin
    #0.1 clk = 1'b1;
    forever #31.25 clk = ~clk;
  end

  initial begin
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "no +vin");
    void'($value$plusargs("first=%d", first));
    void'($value$plusargs("cycles=%d", cycles));
    #100.15 en = 1'b1;
  end

  // read dout 25 ns into cycle k, counting the first rise after en as cycle 0
  initial begin
    wait (en);
    @(posedge clk);
    repeat (first) @(posedge clk);
    repeat (cycles) begin
      #25;
      ones += dout;
      @(posedge clk);
    end
    $display("ones_count = %0d", ones);
    $display("ones_density = %.6f", ones / real'(cycles));
    $finish;
  end

endmodule
