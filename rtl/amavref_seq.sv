// Power-up SAR sequencer that trims the Amavref amplifier offset.
module amavref_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       cal,
  output logic       strobe,
  output logic       sign,
  output logic [4:0] mag,
  output logic       done,
  output logic       filter
);

  typedef enum logic [2:0] {
    WAIT,
    SETTLE,
    SIGN_TEST,
    BIT_TEST,
    FINISHED
  } state_t;

  // The wait lets the trim DAC's ladder and the amplifier's bias settle before the first decision,
  // whatever the supply ramp: after a 100 ns ramp 32 cycles left 0.5 LSB of drift at slow_cold.
  localparam int WAIT_CYCLES   = 48;
  localparam int SETTLE_CYCLES = 2;
  localparam int FILTER_CYCLES = 16;

  logic [1:0] reset_sync;
  logic       run;
  logic       calibrating;
  logic       search_over;         // ends CAL, on a falling edge
  state_t     state;
  logic [5:0] count;               // wait and settle cycles, then bit index
  logic       dwell;               // the first cycle of a trial, whose decision is not read
  logic       strobing;
  logic       strobe_rise_toggle;  // negedge side of the strobe pair
  logic       strobe_fall_toggle;  // posedge side of the strobe pair
  logic [4:0] filter_count;

  // RESET RELEASE
  // Reset is asserted asynchronously and released two edges later, so no
  // state register leaves reset on the edge that rst_n happens to race.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run = reset_sync[1];

  // SEARCH
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= WAIT;
      count       <= '0;
      dwell       <= 1'b0;
      calibrating <= 1'b0;
      sign        <= 1'b0;
      mag         <= '0;
    end else if (run) begin
      case (state)
        WAIT:
          if (count == 6'(WAIT_CYCLES - 1)) begin
            state       <= SETTLE;
            count       <= '0;
            calibrating <= 1'b1;
          end else begin
            count <= count + 6'd1;
          end

        SETTLE:
          if (count == 6'(SETTLE_CYCLES - 1)) begin
            state <= SIGN_TEST;
          end else begin
            count <= count + 6'd1;
          end

        // Each trial code is held for two cycles and only the second decision is read. A positive
        // code sinks its current from X1, the diode of the first stage's mirror, which follows a new
        // code with a time constant of about 135 ns. Read on the first cycle, the MSB trial came out
        // up to 2 LSB short, and parts near code 16 ended one to two codes high.
        SIGN_TEST:
          if (!dwell) begin
            dwell <= 1'b1;
          end else begin
            dwell <= 1'b0;
            sign  <= cmp;
            mag   <= 5'b10000;
            count <= 6'd4;
            state <= BIT_TEST;
          end

        BIT_TEST:
          if (!dwell) begin
            dwell <= 1'b1;
          end else begin
            dwell <= 1'b0;
            if (cmp != sign) mag[count[2:0]] <= 1'b0;
            if (count == 6'd0) begin
              state <= FINISHED;
            end else begin
              mag[count[2:0] - 3'd1] <= 1'b1;
              count <= count - 6'd1;
            end
          end

        default: ;
      endcase
    end

  // LEAVING CALIBRATION
  // CAL falls half a cycle after the last decision, on the falling edge. The comparator's ready
  // signal holds X1 and X2 shorted for about 100 ns after STROBE falls, and the loop must be able to
  // answer when the output hold closes. The code is static from the rising edge before it.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)                  search_over <= 1'b0;
    else if (state == FINISHED) search_over <= 1'b1;

  assign cal = calibrating & ~search_over;

  // OUTPUT FILTER
  // The core moves to its trimmed level only once CAL falls, so the output filter stays bypassed
  // until that step has settled. FILTER rises on the rising edge FILTER_CYCLES after the one that
  // ended the search, FILTER_CYCLES - 1/2 cycles after CAL falls.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      filter_count <= '0;
      filter       <= 1'b0;
    end else if (state == FINISHED && !filter) begin
      if (filter_count == 5'(FILTER_CYCLES - 1)) filter <= 1'b1;
      else                                       filter_count <= filter_count + 5'd1;
    end

  // DONE
  // DONE follows FILTER on the next falling edge, once the bypass has opened. Nothing changes after
  // it, so the clock may stop there for good.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)      done <= 1'b0;
    else if (filter) done <= 1'b1;

  // STROBE
  // Each edge of strobe comes from exactly one flop changing, so the XOR
  // cannot glitch and clk never passes through logic.
  assign strobing = (state == SETTLE) || (state == SIGN_TEST) || (state == BIT_TEST);

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)        strobe_rise_toggle <= 1'b0;
    else if (strobing) strobe_rise_toggle <= ~strobe_rise_toggle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) strobe_fall_toggle <= 1'b0;
    else        strobe_fall_toggle <= strobe_rise_toggle;

  assign strobe = strobe_rise_toggle ^ strobe_fall_toggle;

endmodule
