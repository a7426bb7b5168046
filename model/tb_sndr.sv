// caudsm model, tone test writing the output bits of many noise seeds

`timescale 1ns / 1ps

module tb_sndr;

  localparam real PI = 3.141592653589793;
  localparam real PERIOD = 62.5;

  // lanes 0 to SEEDS-1 run the circuit's model, lanes SEEDS to 2*SEEDS-1 the ideal loop, with the
  // same seeds in the same order
  parameter int SEEDS = 16;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic [2*SEEDS-1:0] dout;
  real  vin = 0.0;
  real  amplitude = 0.45;
  real  frequency_hz = 0.0;
  int   skip = 256;
  int   points = 32768;
  string bits_prefix = "bits";
  int   channel [2*SEEDS];

  for (genvar lane = 0; lane < SEEDS; lane++) begin : lanes
    caudsm_model #(.LANE(lane)) circuit (.clk(clk), .en(en), .st_short(1'b0), .vin(vin), .dout(dout[lane]));
    caudsm_model #(.LANE(lane), .IDEAL(1'b1)) ideal (.clk(clk), .en(en), .st_short(1'b0), .vin(vin),
                                                     .dout(dout[SEEDS + lane]));
  end

  initial begin
    #0.1 clk = 1'b1;
    forever #(PERIOD/2) clk = ~clk;
  end

  initial begin
    if (!$value$plusargs("frequency_hz=%f", frequency_hz)) $fatal(1, "no +frequency_hz");
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("bits=%s", bits_prefix));
    #100.15 en = 1'b1;
  end

  // set the input that phase 1 will hold at the coming clock fall
  always @(posedge clk) vin = amplitude * $sin(2.0 * PI * frequency_hz * ($realtime + PERIOD/2) * 1e-9);

  // write each lane's dout 25 ns into each cycle once the loops have settled
  initial begin
    for (int lane = 0; lane < 2*SEEDS; lane++) begin
      channel[lane] = $fopen($sformatf("%s_%0d.txt", bits_prefix, lane), "w");
      if (channel[lane] == 0) $fatal(1, "can't write %s_%0d.txt", bits_prefix, lane);
    end
    wait (en);
    @(posedge clk);
    repeat (lanes[0].circuit.reset_cycles + skip) @(posedge clk);
    repeat (points) begin
      #25;
      for (int lane = 0; lane < 2*SEEDS; lane++) $fdisplay(channel[lane], "%0d", dout[lane]);
      @(posedge clk);
    end
    for (int lane = 0; lane < 2*SEEDS; lane++) $fclose(channel[lane]);
    $display("lanes_written = %0d", 2*SEEDS);
    $display("bits_written = %0d", points);
    $finish;
  end

endmodule
