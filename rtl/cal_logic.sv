// Calibration logic
`timescale 1ns / 1ps

module cal_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       hold,
    input  logic       cmp,
    output logic       cal,
    output logic       done,
    output logic [4:0] code
);

  localparam logic [4:0] CODE_RESET = 5'd16;
  localparam logic [2:0] CHECK_LAST = 3'd2;

  // Cycles from setting a trial bit to deciding it
  // The comparator latches half a cycle before the decision and the code
  // leaves its flop 0.4 ns after the edge, so N cycles leave N x 25 - 12.9 ns
  // for the detector to settle. The MSB is set with cal, so its wait also
  // covers the detector's wake: 69 ns at slow_cold to 0.3 mV of det_b - det_a
  // (0.02 dB), against 87 ns for four cycles. The later bits settle in 18 to
  // 32 ns there, and bit 0 was still 0.45 to 0.6 mV off after one cycle at
  // slow_cold and fast_hot, so every later bit gets two cycles (37 ns).
  localparam logic [2:0] CYCLES_BIT4 = 3'd4;
  localparam logic [2:0] CYCLES_BIT3 = 3'd2;
  localparam logic [2:0] CYCLES_BIT2 = 3'd2;
  localparam logic [2:0] CYCLES_BIT1 = 3'd2;
  localparam logic [2:0] CYCLES_BIT0 = 3'd2;

  // States, coded so that each step that en_sync starts changes one bit
  // (IDLE to SEARCH, IDLE to READY), and so that cal is state[0] and done
  // is READY alone, each decoded without a glitch
  localparam logic [1:0] IDLE = 2'b00;
  localparam logic [1:0] SEARCH = 2'b01;
  localparam logic [1:0] CHECK = 2'b11;
  localparam logic [1:0] READY = 2'b10;

  logic       sync_clear_n;
  logic       en_meta;
  logic       en_sync;
  logic       en_seen;
  logic       awake;
  logic       clock_run;
  logic       gated_clk;
  (* fsm_encoding = "none" *) logic [1:0] state;
  logic [2:0] count;
  logic [2:0] count_last;
  logic [4:0] mask;
  logic [4:0] trial;
  logic [4:0] stored;
  logic       valid;

  // Synchronise en
  // Every low en clears both stages at once, so a pulse shorter than a
  // clock period still aborts a search and forces a fresh wake.
  assign sync_clear_n = rst_n & en;

  always_ff @(posedge clk or negedge sync_clear_n) begin
    if (!sync_clear_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // Gate the clock while idle
  assign clock_run = en_sync | en_seen | (state != IDLE);

  clock_gate gate (
      .clk      (clk),
      .enable   (clock_run),
      .gated_clk(gated_clk)
  );

  // Select the wait of the trial bit
  always_comb begin
    case (mask)
      5'b10000: count_last = CYCLES_BIT4 - 3'd1;
      5'b01000: count_last = CYCLES_BIT3 - 3'd1;
      5'b00100: count_last = CYCLES_BIT2 - 3'd1;
      5'b00010: count_last = CYCLES_BIT1 - 3'd1;
      default:  count_last = CYCLES_BIT0 - 3'd1;
    endcase
  end

  // Sequence the search
  // en_sync rises on a clock edge, two flops after en, so IDLE starts a wake
  // on it at once, one cycle before en_seen. It falls asynchronously, so
  // outside IDLE it is read through en_seen alone, and every register there
  // sees one resolved value a cycle later. A start that meets that fall may
  // leave the IDLE registers split between old and new values, or a flop
  // metastable for up to a cycle (25 ns) before anything reads it. state
  // moves by one bit, so it is IDLE or the new state. cal and done stay low
  // through it, because both also need en_seen, which is low until the abort
  // a cycle later has put state back to IDLE. The code pins can show the
  // trial code, or a split of it, for that cycle. The trim DAC is off while
  // en is low, but an en that rises again within the cycle wakes the chip on
  // that code for up to 25 ns before the stored code returns. Every start
  // sets trial, count and mask anew.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      en_seen <= 1'b0;
      state   <= IDLE;
      count   <= 3'd0;
      mask    <= 5'd0;
      trial   <= CODE_RESET;
      stored  <= CODE_RESET;
      valid   <= 1'b0;
    end else begin
      en_seen <= en_sync;

      if (state != IDLE && !en_seen) begin
        state <= IDLE;
        trial <= stored;
      end else begin
        case (state)
          IDLE: begin
            if (en_sync) begin
              if (hold && valid) begin
                state <= READY;
                trial <= stored;
              end else begin
                state <= SEARCH;
                count <= 3'd0;
                mask  <= 5'b10000;
                trial <= 5'b10000;
              end
            end
          end

          // Decide the trial bit and set the next one
          SEARCH: begin
            count <= count + 3'd1;
            if (count == count_last) begin
              if (cmp) trial <= (trial & ~mask) | (mask >> 1);
              else trial <= trial | (mask >> 1);
              mask  <= mask >> 1;
              count <= 3'd0;
              if (mask[0]) state <= CHECK;
            end
          end

          // Commit only if en stayed high through the window
          CHECK: begin
            count <= count + 3'd1;
            if (count == CHECK_LAST) begin
              state  <= READY;
              stored <= trial;
              valid  <= 1'b1;
            end
          end

          READY: ;
        endcase
      end
    end
  end

  // Drop cal and done as soon as en falls
  // en_seen keeps the outputs low until the abort has put state back to
  // IDLE, so a short en pulse leaves no glitch when en_sync rises again.
  // The code pins show the trial code from the start of a wake and the
  // stored one in IDLE; trial equals stored in READY.
  assign awake = en_sync & en_seen;
  assign cal   = state[0] & awake;
  assign done  = (state == READY) & awake;
  assign code  = (state == IDLE) ? stored : trial;

endmodule

// Latch-based clock gate
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 kit_cell (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
