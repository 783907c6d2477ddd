// ctrl_deck: godwit_ctrl in the transistor loop (ngspice d_cosim, Icarus)
`timescale 1ps/1ps
module ctrl_deck #(
  parameter int START = 0,          // 0 power-on reset; 1 preset start after band search
  parameter int NDIV = 16,
  parameter int BAND = 0,           // band loaded at START = 1
  parameter int HOLD_PS = 0         // START = 1: state held until then
) (
  input  logic clk_ref, fb, inw, outl,
  output logic [4:0] ndiv,
  output logic [5:0] cpc,
  output logic [2:0] band,
  output logic preset, pfd_en, fl_en, bias_en, lock, lol
);
  logic rst_n;
  logic [7:0] reg_rdata;
  godwit_ctrl u (.clk_ref, .rst_n, .fb, .inw, .outl, .reg_addr(4'd0), .reg_wdata(8'd0),
                 .reg_we(1'b0), .reg_rdata, .ndiv, .cpc, .band, .preset, .pfd_en, .fl_en,
                 .bias_en, .lock, .lol);

  // power-on reset for the first picosecond
  initial begin
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
  end

  // START = 1: the sequencer as band search leaves it (band loaded, preset held), held there
  // to HOLD_PS by force, then released to run on by itself
  if (START == 1) begin : preset_start
    initial begin
      #1;
      force u.n_q = NDIV[4:0];
      force u.band_q = BAND[2:0];
      force u.state = u.S_SEARCH;
      force u.timer = 8'd200;
      #(HOLD_PS - 1);
      release u.n_q;
      release u.band_q;
      release u.state;
      release u.timer;
    end
  end

  // each output change into the run's log
  always @(ndiv, cpc, band, preset, pfd_en, fl_en, bias_en, lock, lol)
    $display("ctrl_deck %0t ps: ndiv %0d cpc %0d band %0d preset %b pfd_en %b fl_en %b bias_en %b lock %b lol %b",
             $time, ndiv, cpc, band, preset, pfd_en, fl_en, bias_en, lock, lol);
endmodule
