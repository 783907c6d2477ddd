// ctrl_deck: godwit_ctrl in a transistor deck (ngspice d_cosim, Icarus)
`timescale 1ps/1ps
module ctrl_deck #(
  parameter int START = 0,          // 0 power-on reset, then N and CTRL written; 1 band search's end
  parameter int NDIV = 16,
  parameter int BAND = 0,           // START = 1: the band band search kept
  parameter int CPC = 0,            // START = 1: that band's CPC at NDIV
  parameter int HOLD_PS = 0         // START = 1: start state held to here
) (
  input  logic clk_ref, fb, inw, outl,
  output logic [4:0] ndiv,
  output logic [5:0] cpc,
  output logic [2:0] band,
  output logic preset, pfd_en, fl_en, bias_en, lock, lol
);
  logic rst_n;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0, reg_rdata;
  logic reg_we = 1'b0;
  godwit_ctrl u (.clk_ref, .rst_n, .fb, .inw, .outl, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
                 .ndiv, .cpc, .band, .preset, .pfd_en, .fl_en, .bias_en, .lock, .lol);

  // the reset is synchronous: held through three REF edges (START = 0), or its synchronised
  // level forced through two (START = 1, the outputs held as forced meanwhile)
  if (START == 0) begin : power_on
    // N, then CTRL = EN, FL, RELOCK, written between REF edges once the reset is released
    initial begin
      rst_n = 1'b0;
      repeat (3) @(posedge clk_ref);
      @(negedge clk_ref) rst_n = 1'b1;
      wait (u.rst_ref_n);
      @(negedge clk_ref) begin reg_addr = 4'h1; reg_wdata = 8'(NDIV); reg_we = 1'b1; end
      @(negedge clk_ref) begin reg_addr = 4'h0; reg_wdata = 8'h0B; end
      @(negedge clk_ref) reg_we = 1'b0;
    end
  end else begin : band_search_end
    // Start state: band search has kept BAND (CTRL.EN set, N written) and the sequencer waits
    // in CODE, bias on and PRESET held, for the CPC pass of the new band; forced from t = 0
    // through the reset to HOLD_PS, then released to run on by itself.
    initial begin
      rst_n = 1'b1;
      force u.rst_ref_n = 1'b0;
      force u.out_on = 1'b1;
      force u.u_ld.fl_en = 1'b0;
      force u.u_ld.lock = 1'b0;
      force u.u_ld.lol = 1'b0;
      force u.u_regs.en = 1'b1;
      force u.u_regs.ndiv = 5'(NDIV);
      force u.u_regs.cpc = 6'(CPC);
      force u.u_bs.band_q = 3'(BAND);
      force u.u_seq.state_q = u.u_seq.ST_CODE;
      force u.u_seq.bias_en = 1'b1;
      force u.u_seq.preset = 1'b1;
      force u.u_seq.pfd_en = 1'b0;
      repeat (2) @(posedge clk_ref);
      #1 release u.rst_ref_n;
      release u.out_on;
      release u.u_ld.fl_en;
      release u.u_ld.lock;
      release u.u_ld.lol;
      #(HOLD_PS - $time);
      release u.u_regs.en;
      release u.u_regs.ndiv;
      release u.u_regs.cpc;
      release u.u_bs.band_q;
      release u.u_seq.state_q;
      release u.u_seq.bias_en;
      release u.u_seq.preset;
      release u.u_seq.pfd_en;
    end
  end

  // each output change into the run's log
  always @(ndiv, cpc, band, preset, pfd_en, fl_en, bias_en, lock, lol)
    $display("ctrl_deck %0t ps: ndiv %0d cpc %0d band %0d preset %b pfd_en %b fl_en %b bias_en %b lock %b lol %b",
             $time, ndiv, cpc, band, preset, pfd_en, fl_en, bias_en, lock, lol);
endmodule
