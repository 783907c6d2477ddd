// Godwit-clock register block
`timescale 1ps/1ps

module godwit_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  // to the sequencer, band search and lock detector
  output logic       en,
  output logic       fl_on,
  output logic       man_band,
  output logic       auto_relock,
  output logic [4:0] ndiv,
  output logic [2:0] band_set,
  output logic [4:0] kcut,
  output logic       restart,      // accepted write of N, BAND or H while enabled
  output logic [5:0] cpc,
  output logic       cpc_ok,       // cpc is round(K h[band] / N) of the present band, N and h
  // status
  input  logic [2:0] band,         // band in use (band search's register)
  input  logic       lock,
  input  logic       lol_evt,
  input  logic       searching,
  input  logic       no_osc_evt,
  input  logic       cal_fail_evt,
  input  logic       timeout_evt
);
  `include "godwit_defaults.svh"

  localparam logic [3:0] A_CTRL   = 4'h0;
  localparam logic [3:0] A_N      = 4'h1;
  localparam logic [3:0] A_BAND   = 4'h2;
  localparam logic [3:0] A_KCUT   = 4'h3;
  localparam logic [3:0] A_STATUS = 4'h4;

  logic [7:0] h_q [8];
  logic       lol_st, no_osc_st, refused_st, cal_st, to_st;
  logic       wr_ctrl, wr_n, wr_band, wr_kcut, wr_status, wr_h;
  logic       ok_n, ok_band, ok_kcut, ok_h;

  assign wr_ctrl   = reg_we && reg_addr == A_CTRL;
  assign wr_n      = reg_we && reg_addr == A_N;
  assign wr_band   = reg_we && reg_addr == A_BAND;
  assign wr_kcut   = reg_we && reg_addr == A_KCUT;
  assign wr_status = reg_we && reg_addr == A_STATUS;
  assign wr_h      = reg_we && reg_addr[3];
  // ranges
  assign ok_n    = reg_wdata >= 8'd8 && reg_wdata <= 8'd16;
  assign ok_band = reg_wdata <= 8'd7;
  assign ok_kcut = reg_wdata >= 8'd1 && reg_wdata <= 8'd31;
  assign ok_h    = reg_wdata != 8'd0;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      en          <= 1'b0;
      fl_on       <= 1'b1;
      man_band    <= 1'b0;
      auto_relock <= 1'b1;
      ndiv        <= 5'd16;
      band_set    <= 3'd0;
      kcut        <= 5'd8;
      for (int b = 0; b < 8; b++) h_q[b] <= h_default(3'(b));
      lol_st      <= 1'b0;
      no_osc_st   <= 1'b0;
      refused_st  <= 1'b0;
      cal_st      <= 1'b0;
      to_st       <= 1'b0;
      restart     <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (wr_ctrl) begin
        en          <= reg_wdata[0];
        fl_on       <= reg_wdata[1];
        man_band    <= reg_wdata[2];
        auto_relock <= reg_wdata[3];
      end
      if (wr_n && ok_n) ndiv <= reg_wdata[4:0];
      if (wr_band && ok_band) band_set <= reg_wdata[2:0];
      if (wr_kcut && ok_kcut) kcut <= reg_wdata[4:0];
      if (wr_h && ok_h) h_q[reg_addr[2:0]] <= reg_wdata;
      if (en && ((wr_n && ok_n) || (wr_band && ok_band) || (wr_h && ok_h))) restart <= 1'b1;
      // sticky flags: set by their event, cleared by writing 1
      lol_st     <= lol_evt      || (lol_st     && !(wr_status && reg_wdata[1]));
      no_osc_st  <= no_osc_evt   || (no_osc_st  && !(wr_status && reg_wdata[3]));
      cal_st     <= cal_fail_evt || (cal_st     && !(wr_status && reg_wdata[5]));
      to_st      <= timeout_evt  || (to_st      && !(wr_status && reg_wdata[6]));
      refused_st <= (wr_n && !ok_n) || (wr_band && !ok_band) || (wr_kcut && !ok_kcut)
                    || (wr_h && !ok_h) || (reg_we && reg_addr > A_STATUS && !reg_addr[3])
                    || (refused_st && !(wr_status && reg_wdata[4]));
    end
  end

  // CPC = round(K h[band] / N) = floor((2 K h + 100 N) / (200 N)), a restoring division one
  // quotient bit a cycle, repeated every 7 cycles; cpc_ok once a pass has used the present inputs
  logic [2:0]        dv_step_q;
  logic [CPC_XW-1:0] dv_rem_q;
  logic [4:0]        dv_quo_q;
  logic [4:0]        dv_n_q, cpc_n_q;
  logic [2:0]        dv_band_q, cpc_band_q;
  logic              dv_hw_q, cpc_hw_q, cpc_full_q, h_wr;
  logic [CPC_XW-1:0] dv_x, dv_d_q;
  logic              dv_ge;

  assign h_wr   = wr_h && ok_h;
  assign dv_x   = CPC_XW'(2 * K_DAC) * CPC_XW'(h_q[band]) + CPC_XW'(H_LSB) * CPC_XW'(ndiv);
  assign dv_ge  = dv_rem_q >= dv_d_q;
  assign cpc_ok = cpc_full_q && !cpc_hw_q && cpc_band_q == band && cpc_n_q == ndiv;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      dv_step_q  <= 3'd6;
      dv_rem_q   <= '0;
      dv_quo_q   <= 5'd0;
      dv_d_q     <= '0;
      dv_n_q     <= 5'd16;
      dv_band_q  <= 3'd0;
      dv_hw_q    <= 1'b0;
      cpc_n_q    <= 5'd16;
      cpc_band_q <= 3'd0;
      cpc_hw_q   <= 1'b0;
      cpc_full_q <= 1'b0;
      cpc        <= 6'd0;
    end else begin
      if (h_wr) cpc_hw_q <= 1'b1;
      if (dv_step_q == 3'd6) begin              // snapshot
        dv_step_q <= 3'd0;
        dv_rem_q  <= dv_x;
        dv_quo_q  <= 5'd0;
        dv_d_q    <= (CPC_XW'(2 * H_LSB) * CPC_XW'(ndiv)) << 5;    // 200 N, quotient bit 5
        dv_n_q    <= ndiv;
        dv_band_q <= band;
        dv_hw_q   <= h_wr;
      end else begin
        dv_step_q <= dv_step_q + 3'd1;
        if (dv_ge) dv_rem_q <= dv_rem_q - dv_d_q;
        dv_d_q    <= dv_d_q >> 1;
        dv_quo_q  <= {dv_quo_q[3:0], dv_ge};
        if (h_wr) dv_hw_q <= 1'b1;
        if (dv_step_q == 3'd5) begin
          cpc        <= {dv_quo_q, dv_ge};
          cpc_n_q    <= dv_n_q;
          cpc_band_q <= dv_band_q;
          cpc_hw_q   <= dv_hw_q || h_wr;
          cpc_full_q <= 1'b1;
        end
      end
    end
  end

  logic       rd_h;
  logic [7:0] h_rd;
  assign rd_h = reg_addr[3];
  assign h_rd = h_q[reg_addr[2:0]];

  always_comb begin
    reg_rdata = 8'd0;
    case (reg_addr)
      A_CTRL:   reg_rdata = {4'd0, auto_relock, man_band, fl_on, en};
      A_N:      reg_rdata = {3'd0, ndiv};
      A_BAND:   reg_rdata = {5'd0, band};
      A_KCUT:   reg_rdata = {3'd0, kcut};
      A_STATUS: reg_rdata = {1'b0, to_st, cal_st, refused_st, no_osc_st, searching, lol_st, lock};
      default:  if (rd_h) reg_rdata = h_rd;
    endcase
  end
endmodule
