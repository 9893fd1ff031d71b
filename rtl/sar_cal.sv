// ============================================================================
// sar_cal.sv -- offset calibration search for bertrim
// ============================================================================
module sar_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] trim,
  output logic       sign,
  output logic       half,
  output logic       s_norm,
  output logic       s_short,
  output logic       s_rst,
  output logic       cmpclk,
  output logic       done,
  output logic       saturated
);

  // decision slot, in clock cycles
  localparam int HANDOVER      = 3;
  localparam int STROBE        = 14;
  localparam int DECIDE        = 15;
  localparam int LAST_DECISION = 7;

  typedef enum logic [1:0] {START, SEARCH, FINISH, HOLD} state_t;

  state_t     state;
  logic [3:0] phase;
  logic [2:0] decision;
  logic       reset_sync, release_n;
  logic       keep;
  logic       beyond_range;
  logic [2:0] bit_position;

  // reset release, synchronised to clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync <= 1'b0;
      release_n  <= 1'b0;
    end else begin
      reset_sync <= 1'b1;
      release_n  <= reset_sync;
    end
  end

  // the residual still has the sign found first, so the trial is short of it
  assign keep = (cmp == sign);

  // decisions 1 to 6 try bits 5 to 0
  assign bit_position = 3'd6 - decision;

  always_ff @(posedge clk or negedge release_n) begin
    if (!release_n) begin
      state        <= START;
      phase        <= '0;
      decision     <= '0;
      trim         <= '0;
      sign         <= 1'b0;
      half         <= 1'b0;
      s_norm       <= 1'b1;
      s_short      <= 1'b0;
      s_rst        <= 1'b0;
      cmpclk       <= 1'b0;
      done         <= 1'b0;
      beyond_range <= 1'b0;
      saturated    <= 1'b0;
    end else begin
      case (state)

        // open S_norm, then one idle cycle before the first reset
        START: begin
          s_norm <= 1'b0;
          phase  <= phase + 1'b1;
          if (phase == 4'd1) begin
            state <= SEARCH;
            phase <= '0;
            s_rst <= 1'b1;
          end
        end

        SEARCH: begin
          phase <= phase + 1'b1;

          // S_short closes one cycle before S_rst opens, so that the reset
          // switch's charge goes into VCM, not into a floating INN
          if (phase == 4'(HANDOVER - 1))
            s_short <= 1'b1;
          if (phase == 4'(HANDOVER))
            s_rst <= 1'b0;

          if (phase == 4'(STROBE - 1))
            cmpclk <= 1'b1;

          // decide with every switch open: OUT may be at a rail
          if (phase == 4'(STROBE)) begin
            cmpclk  <= 1'b0;
            s_short <= 1'b0;
            if (decision == '0) begin
              sign    <= cmp;
              trim[5] <= 1'b1;
            end else if (decision < 3'(LAST_DECISION)) begin
              if (!keep)
                trim[bit_position] <= 1'b0;
              if (bit_position != '0)
                trim[bit_position - 1'b1] <= 1'b1;
              else
                half <= 1'b1;
            end else begin
              half <= 1'b0;
              if (keep && trim != 6'h3f)
                trim <= trim + 1'b1;

              // a kept trial at full scale leaves the offset beyond the range
              beyond_range <= keep && trim == 6'h3f;
            end
          end

          if (phase == 4'(DECIDE)) begin
            phase <= '0;
            if (decision == 3'(LAST_DECISION)) begin
              state <= FINISH;
            end else begin
              decision <= decision + 1'b1;
              s_rst    <= 1'b1;
            end
          end
        end

        // one more cycle with every switch open, then normal mode
        FINISH: begin
          s_norm    <= 1'b1;
          done      <= 1'b1;
          saturated <= beyond_range;
          state     <= HOLD;
        end

        default: ;
      endcase
    end
  end

endmodule
