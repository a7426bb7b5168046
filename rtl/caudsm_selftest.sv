// caudsm self-test controller

module caudsm_selftest #(
  parameter int SETTLE_CYCLES = 32,
  parameter int COUNT_CYCLES  = 1024
) (
  input  logic clk,
  input  logic rst_n,
  input  logic st_start,
  input  logic dout,
  output logic st_short,
  output logic st_sdo,
  output logic st_busy,
  output logic st_done
);

  localparam int COUNT_BITS = 11;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, SHIFT, DONE} state_t;

  state_t                  state;
  logic [10:0]             cycle;
  logic [COUNT_BITS-1:0]   ones;
  logic [COUNT_BITS:0]     shift_reg;
  logic                    short_request;
  logic                    decision;

  // Take dout on the falling edge. The comparator changes dout just after the rise and its latch
  // holds it through phase 2, so the fall lies in the middle of the valid window; a rise sample
  // would race the new decision.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) decision <= 1'b0;
    else        decision <= dout;
  end

  // sequence: settle, count, shift
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      cycle     <= '0;
      ones      <= '0;
      shift_reg <= '0;
    end else begin
      case (state)
        IDLE, DONE: begin
          if (st_start) begin
            state <= SETTLE;
            cycle <= '0;
            ones  <= '0;
          end
        end

        SETTLE: begin
          ones  <= '0;
          cycle <= cycle + 1'b1;
          if (cycle == 11'(SETTLE_CYCLES - 1)) begin
            state <= COUNT;
            cycle <= '0;
          end
        end

        COUNT: begin
          ones  <= ones + decision;
          cycle <= cycle + 1'b1;
          if (cycle == 11'(COUNT_CYCLES - 1)) begin
            state     <= SHIFT;
            cycle     <= '0;
            shift_reg <= {1'b1, ones + decision};
          end
        end

        SHIFT: begin
          shift_reg <= {shift_reg[COUNT_BITS-1:0], 1'b0};
          cycle     <= cycle + 1'b1;
          if (cycle == 11'(COUNT_BITS)) state <= DONE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign short_request = (state == SETTLE) || (state == COUNT);

  // Move st_short on the falling clock edge, in phase 2: a change at the rise would clip the
  // phase-1 sampling pulses of the clock generator for a cycle.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) st_short <= 1'b0;
    else        st_short <= short_request;
  end

  // outputs: start bit, then the count MSB first
  assign st_sdo  = (state == SHIFT) && shift_reg[COUNT_BITS];
  assign st_busy = (state != IDLE) && (state != DONE);
  assign st_done = (state == DONE);

  // check the window against the counters' widths
  if (SETTLE_CYCLES < 1 || SETTLE_CYCLES > 2047 || COUNT_CYCLES < 1 || COUNT_CYCLES > 2047)
    $error("caudsm_selftest: SETTLE_CYCLES and COUNT_CYCLES must lie in 1 to 2047");

endmodule
