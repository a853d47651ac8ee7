// Loop logic of SAIRO, which drives the current DAC, the P bank and the divider.
module sairo_core (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bb,
  input  logic        divclk,
  input  logic [9:0]  cnt,
  input  logic [5:0]  strap_band,
  input  logic [7:0]  strap_integ,
  input  logic [6:0]  strap_kp,
  input  logic [9:0]  strap_ki,
  input  logic [1:0]  strap_mode,    // 0 calibrate, 1 track, 2 hold; 3 acts as track
  input  logic [4:0]  strap_n,
  input  logic        strap_skip,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [6:0]  kpen,
  output logic [5:0]  band,
  output logic [14:0] ith,
  output logic [3:0]  ibin,
  output logic [3:0]  m,
  output logic        sw,
  output logic        fc_en,
  output logic        fc_clr,
  output logic        bias_en,
  output logic        div_rst,
  output logic [6:0]  kp,
  output logic [9:0]  ki,
  output logic        gear,
  output logic [7:0]  code,          // DAC code, for observation
  output logic [19:0] word,          // integral word, for observation
  output logic        kp_at_ceiling,
  output logic        cal_failed,
  output logic        cal_done,
  output logic        lock,
  output logic        lol,
  output logic        ref_missing,
  output logic [3:0]  state
);

  // REGISTERS
  logic [1:0] mode;
  logic [4:0] n;
  logic       skip;
  logic       restart;
  logic [5:0] band_preset;
  logic [7:0] band_step;
  logic [7:0] integ_preset;
  logic [6:0] kp_preset;
  logic [9:0] ki_preset;
  logic       kp_load;
  logic       ki_load;
  logic [2:0] kp_rate;
  logic [1:0] ki_rate;
  logic [1:0] gear_step;
  logic [6:0] kp_ceiling;
  logic [1:0] ki_ratio;
  logic [7:0] lock_window;
  logic [7:0] lol_run;
  logic [2:0] gear_changes;
  logic [9:0] gear_limit;

  sairo_regs u_regs (
    .clk, .rst_n,
    .strap_band, .strap_integ, .strap_kp, .strap_ki, .strap_mode, .strap_n, .strap_skip,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .lock, .lol, .ref_missing, .cal_done, .cal_failed, .kp_at_ceiling, .gear, .state,
    .band, .word_int (word[19:12]), .kp, .ki,
    .mode, .n, .skip, .restart, .band_preset, .band_step, .integ_preset, .kp_preset, .ki_preset,
    .kp_load, .ki_load, .kp_rate, .ki_rate, .gear_step, .kp_ceiling, .ki_ratio,
    .lock_window, .lol_run, .gear_changes, .gear_limit
  );

  // MODE
  logic calibrate;
  logic hold;

  assign calibrate = (mode == 2'd0);
  assign hold      = (mode == 2'd2);

  // SEQUENCER
  logic       force_word;
  logic [7:0] force_int;
  logic       acquire;
  logic       shift_up;
  logic       shift_down;
  logic       shifting;
  logic       long_run;

  // A band step of 0 turns the band step in lock off.
  sairo_seq u_seq (
    .clk, .rst_n, .bb, .divclk, .cnt, .skip, .n, .restart, .hold, .band_preset,
    .lock_window, .lol_run, .gear, .word_int (word[19:12]),
    .shift_enable (band_step != 8'd0),
    .band, .m, .sw, .fc_en, .fc_clr, .div_rst, .bias_en, .force_word, .force_int, .acquire,
    .shift_up, .shift_down, .shifting, .long_run, .lock, .lol, .ref_missing, .state
  );

  // LOOP FILTER
  // A start with skip set takes the word back to the INTEG preset.
  logic [19:0] word_next;

  sairo_dlf u_dlf (
    .clk, .rst_n, .bb, .hold, .integ_preset,
    .load (restart && skip),
    .force_word, .force_int, .acquire, .shift_up, .shift_down, .shifting, .band_step,
    .long_run, .kp, .ki, .gear_step, .gear_changes, .gear_limit,
    .kpen, .gear, .word, .word_next
  );

  // GAIN CALIBRATION
  sairo_pico u_pico (
    .clk, .rst_n, .bb,
    .enable (calibrate && !gear && !force_word),
    .restart, .kp_load, .ki_load, .kp_preset, .ki_preset, .kp_rate, .ki_rate, .kp_ceiling,
    .ki_ratio, .kp, .ki, .kp_at_ceiling, .cal_failed, .cal_done
  );

  // MODULATOR
  logic [7:0] code_next;

  sairo_dsm u_dsm (
    .clk, .rst_n,
    .word (word_next),
    .code (code_next)
  );

  // DAC CODE
  // Registered as thermometer and binary bits so the DAC switches all at one edge.
  logic [14:0] ith_next;

  always_comb begin
    for (int k = 0; k < 15; k++)
      ith_next[k] = (code_next[7:4] > 4'(k));
  end

  always_ff @(posedge clk) begin
    code <= code_next;
    ith  <= ith_next;
    ibin <= code_next[3:0];
  end

endmodule
