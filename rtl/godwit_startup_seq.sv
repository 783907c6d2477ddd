// Godwit-clock start-up sequencer
`timescale 1ps/1ps

module godwit_startup_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       auto_relock,
  input  logic       restart,      // accepted write of N, BAND or H while enabled
  input  logic       bs_done,
  input  logic [9:0] bs_count,
  input  logic       bs_timeout,
  input  logic       bs_cal_fail,
  input  logic       bs_reach,
  input  logic       lock,
  input  logic       lol_evt,
  input  logic       cpc_ok,
  output logic       bias_en,
  output logic       preset,
  output logic       pfd_en,
  output logic       bs_check,
  output logic       bs_search,
  output logic       bs_recount,
  output logic       bs_abort,
  output logic       searching,
  output logic       no_osc_evt,
  output logic       cal_fail_evt,
  output logic       timeout_evt
);
  localparam int unsigned BIAS_WAIT = 64;    // REF cycles for the bias to start
  localparam int unsigned OSC_MIN   = 16;    // FB edges in 64 REF cycles (F6)
  localparam int unsigned CAL_TRIES = 4;     // band searches before the sequencer halts
  // Acquisition time-out (second review, case 4): 512 REF cycles, 2.048 us, about 8 times the
  // model's worst lock time in sign-off run S5 (0.264 us: far end of the band, no injection,
  // ss_cold) and above the specification's 1.5 us lock limit, so that no loop that would lock
  // is cut short.
  localparam int unsigned ACQ_TIMEOUT = 512;

  localparam logic [3:0] ST_OFF     = 4'd0;
  localparam logic [3:0] ST_BIAS    = 4'd1;
  localparam logic [3:0] ST_OSC     = 4'd2;
  localparam logic [3:0] ST_SEARCH  = 4'd3;
  localparam logic [3:0] ST_RELEASE = 4'd4;
  localparam logic [3:0] ST_RUN     = 4'd5;
  localparam logic [3:0] ST_HALT    = 4'd6;
  localparam logic [3:0] ST_CODE    = 4'd7;
  localparam logic [3:0] ST_REACH   = 4'd8;   // end band timed out: count with the loop on

  logic [3:0] state_q, state_d;
  logic [9:0] timer_q;
  logic [2:0] tries_q;
  logic       reach_q;         // band kept for the loop to judge its reach
  logic       go_check, go_search, go_recount, rerun, acq_out;

  always_comb begin
    state_d   = state_q;
    go_check  = 1'b0;
    go_search = 1'b0;
    go_recount = 1'b0;
    rerun     = 1'b0;
    acq_out   = !lock && timer_q == 10'(ACQ_TIMEOUT - 1);
    case (state_q)
      ST_OFF:     if (en) state_d = ST_BIAS;
      ST_BIAS:    if (timer_q == 10'(BIAS_WAIT - 1)) begin
                    state_d  = ST_OSC;
                    go_check = 1'b1;
                  end
      ST_OSC:     if (bs_done) begin
                    if (bs_timeout || bs_count < 10'(OSC_MIN)) rerun = 1'b1;
                    else begin
                      state_d   = ST_SEARCH;
                      go_search = 1'b1;
                    end
                  end
      ST_SEARCH:  if (bs_done) begin
                    if (bs_cal_fail)
                      state_d = (tries_q == 3'(CAL_TRIES - 1)) ? ST_HALT : ST_BIAS;
                    else state_d = ST_CODE;
                  end
      ST_CODE:    if (cpc_ok) state_d = ST_RELEASE;
      ST_RELEASE: state_d = ST_RUN;
      ST_RUN:     if (lol_evt && auto_relock) rerun = 1'b1;
                  else if (acq_out && reach_q) begin
                    state_d    = ST_REACH;
                    go_recount = 1'b1;
                  end else if (acq_out) rerun = 1'b1;
      // the band could not reach the target if its count is still beyond CAL_TOL
      ST_REACH:   if (lock) state_d = ST_RUN;
                  else if (bs_done) begin
                    if (bs_cal_fail)
                      state_d = (tries_q == 3'(CAL_TRIES - 1)) ? ST_HALT : ST_BIAS;
                    else rerun = 1'b1;
                  end
      default:    ;                        // ST_HALT: until disabled or a register restart
    endcase
    if (rerun) state_d = ST_BIAS;
    if (restart) state_d = ST_BIAS;
    if (!en) state_d = ST_OFF;
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state_q      <= ST_OFF;
      timer_q      <= 10'd0;
      tries_q      <= 3'd0;
      reach_q      <= 1'b0;
      bias_en      <= 1'b0;
      preset       <= 1'b1;
      pfd_en       <= 1'b0;
      searching    <= 1'b0;
      bs_check     <= 1'b0;
      bs_search    <= 1'b0;
      bs_recount   <= 1'b0;
      bs_abort     <= 1'b0;
      no_osc_evt   <= 1'b0;
      cal_fail_evt <= 1'b0;
      timeout_evt  <= 1'b0;
    end else begin
      state_q <= state_d;
      // timer: cycles in BIAS, or unlocked cycles in RUN
      if (state_d != state_q || (state_q == ST_RUN && lock)) timer_q <= 10'd0;
      else if (timer_q != '1) timer_q <= timer_q + 10'd1;
      // tries: failed searches and reach counts in a row; a search that passes or a lock clears
      if (state_d == ST_OFF || state_d == ST_HALT || restart) tries_q <= 3'd0;
      else if ((state_q == ST_SEARCH || state_q == ST_REACH) && bs_done && bs_cal_fail)
        tries_q <= tries_q + 3'd1;
      else if ((state_q == ST_SEARCH && bs_done && !bs_reach) || lock) tries_q <= 3'd0;
      if (state_d == ST_OFF) reach_q <= 1'b0;
      else if (state_q == ST_SEARCH && bs_done) reach_q <= bs_reach;
      bias_en      <= state_d != ST_OFF;
      preset       <= state_d != ST_RELEASE && state_d != ST_RUN && state_d != ST_REACH;
      pfd_en       <= state_d == ST_RUN || state_d == ST_REACH;
      searching    <= state_d != ST_OFF && state_d != ST_RUN && state_d != ST_HALT;
      bs_check     <= go_check && state_d == ST_OSC;
      bs_search    <= go_search && state_d == ST_SEARCH;
      bs_recount   <= go_recount && state_d == ST_REACH;
      bs_abort     <= state_d != state_q && (state_d == ST_BIAS || state_d == ST_OFF
                                             || state_d == ST_HALT || state_q == ST_REACH);
      no_osc_evt   <= bs_done && bs_timeout && (state_q == ST_OSC || state_q == ST_SEARCH)
                      || bs_done && state_q == ST_OSC && bs_count < 10'(OSC_MIN);
      cal_fail_evt <= bs_done && (state_q == ST_SEARCH || state_q == ST_REACH) && bs_cal_fail;
      timeout_evt  <= state_q == ST_RUN && acq_out && !reach_q
                      || state_q == ST_REACH && !lock && bs_done && !bs_cal_fail;
    end
  end
endmodule
