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
  logic       rst_ref_n, inw_s, outl_s;
  logic       en, fl_on, man_band, auto_relock, restart, cpc_ok;
  logic [2:0] band_set;
  logic [4:0] kcut;
  logic       bs_check, bs_search, bs_abort, bs_done, bs_timeout, bs_cal_fail;
  logic [9:0] bs_count;
  logic       searching, no_osc_evt, cal_fail_evt, timeout_evt, lol_evt;

  // reset: asserted at once, released on a REF edge
  godwit_sync2 u_sync_rst  (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));
  godwit_sync2 u_sync_inw  (.clk(clk_ref), .rst_n(rst_ref_n), .d(inw),  .q(inw_s));
  godwit_sync2 u_sync_outl (.clk(clk_ref), .rst_n(rst_ref_n), .d(outl), .q(outl_s));

  godwit_regs u_regs (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .en(en), .fl_on(fl_on), .man_band(man_band), .auto_relock(auto_relock),
    .ndiv(ndiv), .band_set(band_set), .kcut(kcut), .restart(restart), .cpc(cpc), .cpc_ok(cpc_ok),
    .band(band), .lock(lock), .lol_evt(lol_evt), .searching(searching),
    .no_osc_evt(no_osc_evt), .cal_fail_evt(cal_fail_evt), .timeout_evt(timeout_evt)
  );

  godwit_startup_seq u_seq (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .en(en), .auto_relock(auto_relock), .restart(restart),
    .bs_done(bs_done), .bs_count(bs_count), .bs_timeout(bs_timeout), .bs_cal_fail(bs_cal_fail),
    .lock(lock), .lol_evt(lol_evt), .cpc_ok(cpc_ok),
    .bias_en(bias_en), .preset(preset), .pfd_en(pfd_en),
    .bs_check(bs_check), .bs_search(bs_search), .bs_abort(bs_abort),
    .searching(searching), .no_osc_evt(no_osc_evt), .cal_fail_evt(cal_fail_evt),
    .timeout_evt(timeout_evt)
  );

  godwit_band_search u_bs (
    .clk(clk_ref), .rst_n(rst_ref_n), .fb(fb),
    .check(bs_check), .search(bs_search), .abort(bs_abort),
    .man_band(man_band), .band_set(band_set), .band(band),
    .done(bs_done), .count(bs_count), .timeout(bs_timeout), .cal_fail(bs_cal_fail)
  );

  godwit_lock_detect u_ld (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .en(en), .pfd_en(pfd_en), .fl_on(fl_on), .kcut(kcut), .inw(inw_s), .outl(outl_s),
    .fl_en(fl_en), .lock(lock), .lol(lol), .lol_evt(lol_evt)
  );
endmodule
