// Godwit-clock lock detector
`timescale 1ps/1ps

module godwit_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       pfd_en,
  input  logic       fl_on,        // CTRL: fast lock enabled
  input  logic [4:0] kcut,
  input  logic       inw,          // synchronised window flags
  input  logic       outl,
  output logic       fl_en,
  output logic       lock,
  output logic       lol,          // from a loss of lock to the next lock
  output logic       lol_evt
);
  localparam int unsigned HOLD       = 3;    // REF cycles after PFD enable, counters clear (F2)
  localparam int unsigned LOCK_COUNT = 32;   // consecutive INW cycles to lock
  localparam int unsigned LOL_COUNT  = 4;    // consecutive OUTL cycles to lose lock

  localparam logic [1:0] LD_IDLE   = 2'd0;
  localparam logic [1:0] LD_ACQ    = 2'd1;
  localparam logic [1:0] LD_LOCKED = 2'd2;

  logic [1:0] state_q;
  logic [1:0] hold_q;
  logic [5:0] cnt_q;
  logic [2:0] ocnt_q;
  logic       cut_q;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state_q <= LD_IDLE;
      hold_q  <= 2'd0;
      cnt_q   <= 6'd0;
      ocnt_q  <= 3'd0;
      cut_q   <= 1'b0;
      fl_en   <= 1'b0;
      lock    <= 1'b0;
      lol     <= 1'b0;
      lol_evt <= 1'b0;
    end else begin
      lol_evt <= 1'b0;
      if (!pfd_en) begin
        // PFD off: no lock, no loss of lock (F2)
        state_q <= LD_IDLE;
        hold_q  <= 2'd0;
        cnt_q   <= 6'd0;
        ocnt_q  <= 3'd0;
        cut_q   <= 1'b0;
        fl_en   <= 1'b0;
        lock    <= 1'b0;
        if (!en) lol <= 1'b0;
      end else begin
        fl_en <= fl_on && !cut_q;
        case (state_q)
          LD_IDLE: begin
            hold_q <= hold_q + 2'd1;
            if (hold_q == 2'(HOLD - 1)) state_q <= LD_ACQ;
          end
          LD_ACQ: begin                      // counts INW only
            cnt_q <= inw ? cnt_q + 6'd1 : 6'd0;
            if (inw && cnt_q + 6'd1 >= 6'(kcut)) begin
              cut_q <= 1'b1;
              fl_en <= 1'b0;
            end
            if (inw && cnt_q == 6'(LOCK_COUNT - 1)) begin
              state_q <= LD_LOCKED;
              ocnt_q  <= 3'd0;
              lock    <= 1'b1;
              lol     <= 1'b0;
            end
          end
          default: begin                     // LD_LOCKED: counts OUTL only
            ocnt_q <= outl ? ocnt_q + 3'd1 : 3'd0;
            if (outl && ocnt_q == 3'(LOL_COUNT - 1)) begin
              state_q <= LD_ACQ;
              cnt_q   <= 6'd0;
              cut_q   <= 1'b0;               // injection re-armed
              fl_en   <= fl_on;
              lock    <= 1'b0;
              lol     <= 1'b1;
              lol_evt <= 1'b1;
            end
          end
        endcase
      end
    end
  end
endmodule
