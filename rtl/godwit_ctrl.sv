// Godwit-clock control logic
`timescale 1ps/1ps

module godwit_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       inw,
  input  logic       outl,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [4:0] ndiv,
  output logic [5:0] cpc,
  output logic [2:0] band,
  output logic       preset,
  output logic       pfd_en,
  output logic       fl_en,
  output logic       bias_en,
  output logic       lock,
  output logic       lol
);
  wire        rst_ref_n, out_on;    // nets: the mixed-signal harness forces them
  logic       inw_s, outl_s;
  logic [7:0] rdata_q;
  logic [4:0] ndiv_q;
  logic [5:0] cpc_q;
  logic [2:0] band_q;
  logic       preset_q, pfd_en_q, fl_en_q, bias_en_q, lock_q, lol_q;
  logic       en, fl_on, man_band, auto_relock, restart, cpc_ok;
  logic [2:0] band_set;
  logic [4:0] kcut;
  logic       bs_check, bs_search, bs_recount, bs_abort, bs_done, bs_timeout, bs_cal_fail, bs_reach;
  logic [9:0] bs_count;
  logic       searching, no_osc_evt, cal_fail_evt, timeout_evt, lol_evt;

  // reset: synchronous (the kit's only asynchronous-reset flop fails the flow's DRC deck), taken
  // through two REF flops; the outputs hold their reset levels at once, REF or not, until the
  // registers have seen it (rst_n low for at least three REF cycles)
  godwit_sync2 u_sync_rst  (.clk(clk_ref), .rst_n(1'b1), .d(rst_n), .q(rst_ref_n));
  assign out_on = rst_n & rst_ref_n;
  godwit_sync2 u_sync_inw  (.clk(clk_ref), .rst_n(rst_ref_n), .d(inw),  .q(inw_s));
  godwit_sync2 u_sync_outl (.clk(clk_ref), .rst_n(rst_ref_n), .d(outl), .q(outl_s));

  godwit_regs u_regs (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(rdata_q),
    .en(en), .fl_on(fl_on), .man_band(man_band), .auto_relock(auto_relock),
    .ndiv(ndiv_q), .band_set(band_set), .kcut(kcut), .restart(restart), .cpc(cpc_q), .cpc_ok(cpc_ok),
    .band(band_q), .lock(lock_q), .lol_evt(lol_evt), .searching(searching),
    .no_osc_evt(no_osc_evt), .cal_fail_evt(cal_fail_evt), .timeout_evt(timeout_evt)
  );

  godwit_startup_seq u_seq (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .en(en), .auto_relock(auto_relock), .restart(restart),
    .bs_done(bs_done), .bs_count(bs_count), .bs_timeout(bs_timeout), .bs_cal_fail(bs_cal_fail),
    .bs_reach(bs_reach), .lock(lock_q), .lol_evt(lol_evt), .cpc_ok(cpc_ok),
    .bias_en(bias_en_q), .preset(preset_q), .pfd_en(pfd_en_q),
    .bs_check(bs_check), .bs_search(bs_search), .bs_recount(bs_recount), .bs_abort(bs_abort),
    .searching(searching), .no_osc_evt(no_osc_evt), .cal_fail_evt(cal_fail_evt),
    .timeout_evt(timeout_evt)
  );

  godwit_band_search u_bs (
    .clk(clk_ref), .rst_n(rst_ref_n), .fb(fb),
    .check(bs_check), .search(bs_search), .recount(bs_recount), .abort(bs_abort),
    .man_band(man_band), .band_set(band_set), .band(band_q),
    .done(bs_done), .count(bs_count), .timeout(bs_timeout), .cal_fail(bs_cal_fail),
    .reach(bs_reach)
  );

  godwit_lock_detect u_ld (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .en(en), .pfd_en(pfd_en_q), .fl_on(fl_on), .kcut(kcut), .inw(inw_s), .outl(outl_s),
    .fl_en(fl_en_q), .lock(lock_q), .lol(lol_q), .lol_evt(lol_evt)
  );

  // outputs at their reset levels while reset is in
  assign reg_rdata = out_on ? rdata_q  : 8'd0;
  assign ndiv      = out_on ? ndiv_q   : 5'd16;
  assign cpc       = out_on ? cpc_q    : 6'd0;
  assign band      = out_on ? band_q   : 3'd0;
  assign preset    = preset_q | ~out_on;
  assign pfd_en    = pfd_en_q  & out_on;
  assign fl_en     = fl_en_q   & out_on;
  assign bias_en   = bias_en_q & out_on;
  assign lock      = lock_q    & out_on;
  assign lol       = lol_q     & out_on;
endmodule
