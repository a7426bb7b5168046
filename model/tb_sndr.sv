// caudsm model, tone test writing the output bits

`timescale 1ns / 1ps

module tb_sndr;

  localparam real PI = 3.141592653589793;
  localparam real PERIOD = 62.5;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic dout;
  real  vin = 0.0;
  real  amplitude = 0.45;
  real  frequency_hz = 0.0;
  int   skip = 256;
  int   points = 32768;
  string bits_file = "bits.txt";
  int   channel;

  caudsm_model dut (.clk(clk), .en(en), .st_short(1'b0), .vin(vin), .dout(dout));

  initial begin
    #0.1 clk = 1'b1;
    forever #(PERIOD/2) clk = ~clk;
  end

  initial begin
    if (!$value$plusargs("frequency_hz=%f", frequency_hz)) $fatal(1, "no +frequency_hz");
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("bits=%s", bits_file));
    #100.15 en = 1'b1;
  end

  // set the input that phase 1 will hold at the coming clock fall
  always @(posedge clk) vin = amplitude * $sin(2.0 * PI * frequency_hz * ($realtime + PERIOD/2) * 1e-9);

  // write dout 25 ns into each cycle once the loop has settled
  initial begin
    channel = $fopen(bits_file, "w");
    if (channel == 0) $fatal(1, "can't write %s", bits_file);
    wait (en);
    @(posedge clk);
    repeat (dut.reset_cycles + skip) @(posedge clk);
    repeat (points) begin
      #25;
      $fdisplay(channel, "%0d", dout);
      @(posedge clk);
    end
    $fclose(channel);
    $display("bits_written = %0d", points);
    $finish;
  end

endmodule
