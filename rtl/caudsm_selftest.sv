// caudsm self-test controller

module caudsm_selftest (
  input  logic clk,
  input  logic rst_n,
  input  logic st_start,
  input  logic dout,
  output logic st_short,
  output logic st_sdo,
  output logic st_busy,
  output logic st_done
);

  localparam int SETTLE_CYCLES = 32;
  localparam int COUNT_CYCLES  = 1024;
  localparam int COUNT_BITS    = 11;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, SHIFT, DONE} state_t;

  state_t                  state;
  logic [10:0]             cycle;
  logic [COUNT_BITS-1:0]   ones;
  logic [COUNT_BITS:0]     shift_reg;
  logic                    short_request;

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
          cycle <= cycle + 1'b1;
          if (cycle == 11'(SETTLE_CYCLES - 1)) begin
            state <= COUNT;
            cycle <= '0;
          end
        end

        COUNT: begin
          ones  <= ones + dout;
          cycle <= cycle + 1'b1;
          if (cycle == 11'(COUNT_CYCLES - 1)) begin
            state     <= SHIFT;
            cycle     <= '0;
            shift_reg <= {1'b1, ones + dout};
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

endmodule
