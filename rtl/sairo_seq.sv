// Start-up sequencer of SAIRO, holding the preset codes until the searches are in.
module sairo_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bb,
  input  logic        divclk,        // divider output; clocks the missing-reference detector
  input  logic [9:0]  cnt,           // ripple count of the prescaler output
  input  logic        skip,          // CTRL skip: acquisition from the presets at reset release
  input  logic [4:0]  n,             // divide ratio 12..16, already range-checked
  input  logic        restart,       // one-cycle pulse: start again from band search
  input  logic        hold,          // mode is hold
  input  logic [5:0]  band_preset,   // BAND register
  input  logic [7:0]  lock_window,   // LOCKCFG
  input  logic [7:0]  lol_run,       // LOCKCFG
  input  logic        gear,          // from the loop filter: acquisition gear running
  input  logic [7:0]  word_int,      // from the loop filter: integral word, integer part
  output logic [5:0]  band,
  output logic [3:0]  m,
  output logic        sw,
  output logic        fc_en,
  output logic        fc_clr,
  output logic        div_rst,       // 1 holds prescaler and counter
  output logic        bias_en,
  output logic        force_word,    // 1: loop filter word held at {force_int, 12'h800}
  output logic [7:0]  force_int,
  output logic        acquire,       // one-cycle pulse: loop filter starts the gear
  output logic        lock,
  output logic        lol,
  output logic        ref_missing,
  output logic [3:0]  state
);

  // Only the preset path is in so far, so the search, lock and detector inputs are unused.
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = ^{clk, rst_n, bb, divclk, cnt, skip, restart, hold, lock_window, lol_run,
                    gear, word_int};
  /* verilator lint_on UNUSEDSIGNAL */

  // PRESET CODES
  assign band = band_preset;
  assign m    = n[4:1];
  assign sw   = n[0];

  // COUNTER, BIAS AND DIVIDER
  assign fc_en   = 1'b0;
  assign fc_clr  = 1'b1;
  assign div_rst = 1'b0;
  assign bias_en = 1'b1;

  // LOOP FILTER CONTROL
  assign force_word = 1'b0;
  assign force_int  = 8'h80;
  assign acquire    = 1'b0;

  // STATUS
  assign lock        = 1'b0;
  assign lol         = 1'b0;
  assign ref_missing = 1'b0;
  assign state       = 4'd0;

endmodule
