// ============================================================================
// begal_seq.sv : wake-up sequencer, OFF-SETTLE-ACQ-HOLD
// ============================================================================
// OFF    : PD_N=0 INT_RST=1 ACQ=0 READY=0
// SETTLE : PD_N=1 INT_RST=1 ACQ=0 READY=0, 16 clocks
// ACQ    : PD_N=1 INT_RST=0 ACQ=1 READY=0, ACQ_CYCLES clocks (0 acts as 1)
// HOLD   : PD_N=1 INT_RST=0 ACQ=0 READY=1; rising REACQ -> ACQ again
// REACQ edges outside HOLD are ignored.
// AGC_MODE takes the synchronised AGC_EN in SETTLE and on every entry to
// ACQ, never in HOLD: a change of AGC_EN in HOLD starts ACQ (as REACQ does)
// and one in ACQ restarts it, so VC changes source only while both loops
// acquire. AGC_START is high for the first clock of every ACQ.
// EN low (synchronised) or RST_N low -> OFF from any state.
// In OFF with EN low every flop's D equals its reset value, the first flops
// of the REACQ and AGC_EN synchronisers aside, so RST_N may be released
// asynchronously.

`timescale 1ns/1ps

module begal_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       REACQ,
    input  logic       AGC_EN,
    input  logic [7:0] ACQ_CYCLES,
    output logic       PD_N,
    output logic       INT_RST,
    output logic       ACQ,
    output logic       READY,
    output logic       AGC_MODE,
    output logic       AGC_START
);

  localparam logic [1:0] S_OFF    = 2'd0;
  localparam logic [1:0] S_SETTLE = 2'd1;
  localparam logic [1:0] S_ACQ    = 2'd2;
  localparam logic [1:0] S_HOLD   = 2'd3;

  localparam logic [7:0] SETTLE_LAST = 8'd15;  // 16 clocks

  logic [1:0] en_sync;      // two-flop synchroniser
  logic [2:0] reacq_sync;   // two-flop synchroniser + edge flop
  logic [1:0] agc_sync;     // two-flop synchroniser
  logic [1:0] state, state_d;
  logic [7:0] cnt, cnt_d;
  logic [7:0] acq_last;
  logic       en_s, reacq_rise;
  logic       agc_en_s, agc_change, acq_entry;

  assign en_s       = en_sync[1];
  assign reacq_rise = reacq_sync[1] & ~reacq_sync[2];
  assign agc_en_s   = agc_sync[1];
  assign agc_change = agc_en_s ^ AGC_MODE;
  assign acq_last   = (ACQ_CYCLES == 8'd0) ? 8'd0 : ACQ_CYCLES - 8'd1;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      en_sync    <= 2'b00;
      reacq_sync <= 3'b000;
      agc_sync   <= 2'b00;
    end else begin
      en_sync    <= {en_sync[0], EN};
      reacq_sync <= {reacq_sync[1:0], REACQ};
      agc_sync   <= {agc_sync[0], AGC_EN};
    end
  end

  // next state and down-counter
  always_comb begin
    state_d   = state;
    cnt_d     = (cnt == 8'd0) ? 8'd0 : cnt - 8'd1;
    acq_entry = 1'b0;
    if (!en_s) begin
      state_d = S_OFF;
      cnt_d   = 8'd0;
    end else begin
      case (state)
        S_OFF: begin
          state_d = S_SETTLE;
          cnt_d   = SETTLE_LAST;
        end
        S_SETTLE: if (cnt == 8'd0) begin
          state_d   = S_ACQ;
          cnt_d     = acq_last;
          acq_entry = 1'b1;
        end
        S_ACQ: if (agc_change) begin
          cnt_d     = acq_last;
          acq_entry = 1'b1;
        end else if (cnt == 8'd0) begin
          state_d = S_HOLD;
        end
        default: if (reacq_rise || agc_change) begin  // S_HOLD
          state_d   = S_ACQ;
          cnt_d     = acq_last;
          acq_entry = 1'b1;
        end
      endcase
    end
  end

  // state, counter and outputs all from flops
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state     <= S_OFF;
      cnt       <= 8'd0;
      PD_N      <= 1'b0;
      INT_RST   <= 1'b1;
      ACQ       <= 1'b0;
      READY     <= 1'b0;
      AGC_MODE  <= 1'b0;
      AGC_START <= 1'b0;
    end else begin
      state     <= state_d;
      cnt       <= cnt_d;
      PD_N      <= (state_d != S_OFF);
      INT_RST   <= (state_d == S_OFF) || (state_d == S_SETTLE);
      ACQ       <= (state_d == S_ACQ);
      READY     <= (state_d == S_HOLD);
      AGC_START <= acq_entry;
      if (state_d == S_OFF)
        AGC_MODE <= 1'b0;
      else if (state_d == S_SETTLE || acq_entry)
        AGC_MODE <= agc_en_s;
    end
  end

endmodule
