// Godwit-clock band search and FB edge count
`timescale 1ps/1ps

module godwit_band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       check,        // one count in band 7 (oscillation check)
  input  logic       search,       // band search, or the manual band
  input  logic       recount,      // one count of the band in use (reach count)
  input  logic       abort,
  input  logic       man_band,
  input  logic [2:0] band_set,
  output logic [2:0] band,
  output logic       done,         // one cycle; count, timeout and cal_fail valid
  output logic [9:0] count,
  output logic       timeout,      // a handshake timed out: that count 0 (F6)
  output logic       cal_fail,     // kept band's count beyond CAL_TOL of WINDOW
  output logic       reach         // kept end band beyond CAL_TOL toward its end: the loop judges
);
  localparam int unsigned SETTLE     = 8;    // REF cycles after a band change
  localparam int unsigned WINDOW     = 64;   // REF cycles a count; the target count
  localparam int unsigned HS_TIMEOUT = 8;    // REF cycles for each handshake (F6)
  // 12 counts (19 %): beyond the 15 % preset gap that band cover allows, plus a count's step.
  // An end band (0 counting fast, 7 counting slow) is judged by reach, not by this gap: its
  // V_CTRL range reaches past the preset (band 0 at ff, 125 C, 0.735 V presets 28 % fast).
  localparam int unsigned CAL_TOL    = 12;

  localparam logic [2:0] BS_IDLE   = 3'd0;
  localparam logic [2:0] BS_SETTLE = 3'd1;
  localparam logic [2:0] BS_RUN    = 3'd2;
  localparam logic [2:0] BS_STOP   = 3'd3;
  localparam logic [2:0] BS_NEXT   = 3'd4;

  // ---- FB domain: edge counter, frozen while run is low ----
  // No reset: run_sync follows run_q within two FB edges and a count starts at 1, so every FB flop
  // is defined before it is read; with FB still, the handshake times out (F6).
  logic       run_q, run_fb, run_fb_p, ack_r;
  logic [1:0] run_sync;
  logic [9:0] fb_cnt_q;

  always_ff @(posedge fb) begin
    run_sync <= {run_sync[0], run_q};
    run_fb_p <= run_fb;
    if (run_fb) begin
      if (!run_fb_p)             fb_cnt_q <= 10'd1;
      else if (fb_cnt_q != '1)   fb_cnt_q <= fb_cnt_q + 10'd1;
    end
  end
  assign run_fb = run_sync[1];

  godwit_sync2 u_ack (.clk(clk), .rst_n(rst_n), .d(run_fb), .q(ack_r));

  // ---- REF domain ----
  logic [2:0] state_q;
  logic [6:0] timer_q;
  logic       mode_search;
  logic [2:0] step_q;          // 0..2 bits 4, 2, 1; 3 band 0; 4 neighbour
  logic [2:0] band_q, keep_q, other_q;
  logic [9:0] keep_cnt_q;
  logic [9:0] cnt_now;
  logic       to_now, to_any;
  logic [2:0] try_bit;
  logic [2:0] kept;
  logic       le_win;
  logic [9:0] dist_now, dist_keep;

  assign band = band_q;
  assign try_bit = 3'd4 >> step_q;
  assign le_win = cnt_now <= 10'(WINDOW);
  assign kept = le_win ? (keep_q | try_bit) : keep_q;

  function automatic logic [9:0] gap(input logic [9:0] c);
    gap = c > 10'(WINDOW) ? c - 10'(WINDOW) : 10'(WINDOW) - c;
  endfunction
  assign dist_now  = gap(cnt_now);
  assign dist_keep = gap(keep_cnt_q);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state_q     <= BS_IDLE;
      timer_q     <= 7'd0;
      mode_search <= 1'b0;
      step_q      <= 3'd0;
      band_q      <= 3'd0;
      keep_q      <= 3'd0;
      other_q     <= 3'd0;
      keep_cnt_q  <= 10'd0;
      cnt_now     <= 10'd0;
      to_now      <= 1'b0;
      to_any      <= 1'b0;
      run_q       <= 1'b0;
      done        <= 1'b0;
      count       <= 10'd0;
      timeout     <= 1'b0;
      cal_fail    <= 1'b0;
      reach       <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        state_q <= BS_IDLE;
        run_q   <= 1'b0;
      end else begin
        case (state_q)
          BS_IDLE: begin
            timer_q <= 7'd0;
            to_now  <= 1'b0;
            to_any  <= 1'b0;
            if (check) begin
              mode_search <= 1'b0;
              band_q      <= 3'd7;
              state_q     <= BS_SETTLE;
            end else if (recount) begin
              mode_search <= 1'b0;
              state_q     <= BS_SETTLE;
            end else if (search) begin
              if (man_band) begin
                band_q   <= band_set;
                done     <= 1'b1;
                timeout  <= 1'b0;
                cal_fail <= 1'b0;
                reach    <= 1'b0;
              end else begin
                mode_search <= 1'b1;
                step_q      <= 3'd0;
                keep_q      <= 3'd0;
                band_q      <= 3'd4;
                state_q     <= BS_SETTLE;
              end
            end
          end
          BS_SETTLE: begin
            to_now  <= 1'b0;
            timer_q <= timer_q + 7'd1;
            if (timer_q == 7'(SETTLE - 1)) begin
              timer_q <= 7'd0;
              run_q   <= 1'b1;
              state_q <= BS_RUN;
            end
          end
          BS_RUN: begin
            timer_q <= timer_q + 7'd1;
            if (timer_q == 7'(HS_TIMEOUT - 1) && !ack_r) begin
              run_q   <= 1'b0;             // the FB domain never answered
              to_now  <= 1'b1;
              to_any  <= 1'b1;
              cnt_now <= 10'd0;
              timer_q <= 7'd0;
              state_q <= BS_NEXT;
            end else if (timer_q == 7'(WINDOW - 1)) begin
              run_q   <= 1'b0;
              timer_q <= 7'd0;
              state_q <= BS_STOP;
            end
          end
          BS_STOP: begin
            timer_q <= timer_q + 7'd1;
            if (!ack_r) begin
              cnt_now <= fb_cnt_q;         // frozen since the FB domain dropped run
              timer_q <= 7'd0;
              state_q <= BS_NEXT;
            end else if (timer_q == 7'(HS_TIMEOUT - 1)) begin
              to_now  <= 1'b1;
              to_any  <= 1'b1;
              cnt_now <= 10'd0;
              timer_q <= 7'd0;
              state_q <= BS_NEXT;
            end
          end
          default: begin                   // BS_NEXT: one count done
            state_q <= BS_IDLE;
            // a count that timed out reads 0 (too slow) and the search goes on
            if (!mode_search) begin
              // the oscillation check ignores cal_fail; a reach count fails beyond CAL_TOL
              done     <= 1'b1;
              count    <= cnt_now;
              timeout  <= to_now;
              cal_fail <= dist_now > 10'(CAL_TOL);
              reach    <= 1'b0;
            end else if (step_q <= 3'd2) begin
              // MSB first: keep the bit unless the band runs too fast
              keep_q <= kept;
              if (le_win) keep_cnt_q <= cnt_now;
              if (step_q != 3'd2) begin
                band_q  <= kept | (try_bit >> 1);
                step_q  <= step_q + 3'd1;
                state_q <= BS_SETTLE;
              end else if (kept == 3'd0) begin
                band_q  <= 3'd0;           // band 0 not counted yet
                step_q  <= 3'd3;
                state_q <= BS_SETTLE;
              end else begin
                // the neighbour on the side the kept band's count points to
                if ((le_win ? cnt_now : keep_cnt_q) <= 10'(WINDOW)) begin
                  if (kept != 3'd7) begin
                    other_q <= kept + 3'd1;
                    band_q  <= kept + 3'd1;
                    step_q  <= 3'd4;
                    state_q <= BS_SETTLE;
                  end else begin
                    // band 7 counting slow: no faster band, reach judged by the loop
                    band_q   <= kept;
                    done     <= 1'b1;
                    count    <= le_win ? cnt_now : keep_cnt_q;
                    timeout  <= to_any;
                    cal_fail <= 1'b0;
                    reach    <= gap(le_win ? cnt_now : keep_cnt_q) > 10'(CAL_TOL);
                  end
                end else begin
                  other_q <= kept - 3'd1;
                  band_q  <= kept - 3'd1;
                  step_q  <= 3'd4;
                  state_q <= BS_SETTLE;
                end
              end
            end else if (step_q == 3'd3) begin
              // band 0 counted: its neighbour is band 1 when slow, none when fast
              keep_cnt_q <= cnt_now;
              if (le_win) begin
                other_q <= 3'd1;
                band_q  <= 3'd1;
                step_q  <= 3'd4;
                state_q <= BS_SETTLE;
              end else begin
                // band 0 counting fast: no slower band, reach judged by the loop
                band_q   <= 3'd0;
                done     <= 1'b1;
                count    <= cnt_now;
                timeout  <= to_any;
                cal_fail <= 1'b0;
                reach    <= dist_now > 10'(CAL_TOL);
              end
            end else begin
              // neighbour counted: keep the nearer to WINDOW (F4)
              done    <= 1'b1;
              timeout <= to_any;
              reach   <= 1'b0;
              if (dist_now < dist_keep) begin
                band_q   <= other_q;
                count    <= cnt_now;
                cal_fail <= dist_now > 10'(CAL_TOL);
              end else begin
                band_q   <= keep_q;
                count    <= keep_cnt_q;
                cal_fail <= dist_keep > 10'(CAL_TOL);
              end
            end
          end
        endcase
      end
    end
  end
endmodule
