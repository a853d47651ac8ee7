// SAIRO PLL as a packaged model: the loop logic from rtl/ closed around real-number analog blocks.
`timescale 1ns/1fs

module sairo_pll (
  input  logic        ref_clk,       // 250 MHz reference
  input  logic        rst_n,
  input  logic [5:0]  strap_band,
  input  logic [7:0]  strap_integ,
  input  logic [6:0]  strap_kp,
  input  logic [9:0]  strap_ki,
  input  logic [1:0]  strap_mode,
  input  logic [4:0]  strap_n,
  input  logic        strap_skip,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [7:0]  ph,            // ph[k] lags ph[0] by k/8 of a period
  output logic        lock,
  output logic        lol,
  output logic        ref_missing,
  output logic        cal_done,
  output logic        cal_failed,
  output logic        kp_at_ceiling
);

  // LOGIC
  logic        bb;
  logic        bbq;
  logic        div;
  logic        pre;
  logic [9:0]  cnt;
  logic [6:0]  kpen;
  logic [5:0]  band;
  logic [14:0] ith;
  logic [3:0]  ibin;
  logic [3:0]  m;
  logic        sw;
  logic        fc_en;
  logic        fc_clr;
  logic        bias_en;
  logic        div_rst;
  logic [6:0]  kp;
  logic [9:0]  ki;
  logic        gear;
  logic [7:0]  code;
  logic [19:0] word;
  logic [3:0]  state;

  sairo_core u_core (
    .clk (ref_clk), .rst_n, .bb, .divclk (div), .cnt,
    .strap_band, .strap_integ, .strap_kp, .strap_ki, .strap_mode, .strap_n, .strap_skip,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .kpen, .band, .ith, .ibin, .m, .sw, .fc_en, .fc_clr, .bias_en, .div_rst, .kp, .ki, .gear,
    .code, .word, .kp_at_ceiling, .cal_failed, .cal_done, .lock, .lol, .ref_missing, .state
  );

  // ANALOG
  // bias_en is tied high in the logic, so the DCO runs from the first reset edge.
  sairo_model_dco u_dco (
    .clk (ref_clk), .band, .ith, .ibin, .kpen, .bbq, .ph
  );

  sairo_model_div u_div (
    .ck (ph[0]), .m, .sw, .div_rst, .div, .pre
  );

  sairo_model_fcount u_fcount (
    .pre, .fc_en, .fc_clr, .cnt
  );

  sairo_model_bbpd u_bbpd (
    .ref_clk, .div, .bbq, .bb
  );

endmodule
