// Self-checking testbench of the SAIRO loop logic and its co-simulation wrapper.
module tb_sairo_core;

  import "DPI-C" function void tb_report(input int passed, input int failed);

  // CLOCK AND STIMULUS
  // 250 MHz; bb, reset, straps and the register port change on the falling edge, as the
  // BBPD retimes bb there.
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bb = 1'b0;
  logic        divclk = 1'b0;
  logic [9:0]  cnt = 10'h2a5;
  logic [5:0]  strap_band = 6'd0;
  logic [7:0]  strap_integ = 8'd0;
  logic [6:0]  strap_kp = 7'd0;
  logic [9:0]  strap_ki = 10'd0;
  logic [1:0]  strap_mode = 2'd0;
  logic [4:0]  strap_n = 5'd12;
  logic        strap_skip = 1'b1;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;

  always #2 clk = ~clk;

  // REGISTER MAP
  localparam logic [2:0] CTRL    = 3'h0;
  localparam logic [2:0] STATUS  = 3'h1;
  localparam logic [2:0] BAND    = 3'h2;
  localparam logic [2:0] INTEG   = 3'h3;
  localparam logic [2:0] KP      = 3'h4;
  localparam logic [2:0] KI      = 3'h5;
  localparam logic [2:0] STEP    = 3'h6;
  localparam logic [2:0] LOCKCFG = 3'h7;

  localparam logic [15:0] STEP_RESET    = 16'h4a24;   // ratio 8, ceiling 20, gear 1, rates 4/+0
  localparam logic [15:0] LOCKCFG_RESET = 16'hf8f4;   // limit 1023, 6 changes, run 63, window 64

  function automatic logic [15:0] ctrl(input logic [1:0] mode, input logic start,
                                       input logic [4:0] n, input logic skip);
    return {7'd0, skip, n, start, mode};
  endfunction

  function automatic logic [15:0] step_value(input logic [2:0] kp_rate, input logic [1:0] ki_rate,
                                             input logic [1:0] gear_step, input logic [6:0] ceiling,
                                             input logic [1:0] ratio);
    return {ratio, ceiling, gear_step, ki_rate, kp_rate};
  endfunction

  function automatic logic [15:0] lockcfg(input logic [3:0] window, input logic [5:0] run,
                                          input logic [2:0] changes, input logic [2:0] limit);
    return {limit, changes, run, window};
  endfunction

  // DEVICES
  logic [15:0] reg_rdata;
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
  logic        kp_at_ceiling;
  logic        cal_failed;
  logic        cal_done;
  logic        lock;
  logic        lol;
  logic        ref_missing;
  logic [3:0]  state;

  sairo_core dut (
    .clk, .rst_n, .bb, .divclk, .cnt, .strap_band, .strap_integ, .strap_kp, .strap_ki,
    .strap_mode, .strap_n, .strap_skip, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .kpen, .band, .ith, .ibin, .m, .sw, .fc_en, .fc_clr, .bias_en, .div_rst, .kp, .ki, .gear,
    .code, .word, .kp_at_ceiling, .cal_failed, .cal_done, .lock, .lol, .ref_missing, .state
  );

  // The wrapper sees the same inputs through its vector. Its fields are compared with the
  // core's outputs at every edge until the first register write after a reset, since its
  // own register port is tied off.
  logic [52:0] din;
  logic [60:0] dout;
  bit          written = 1'b0;

  assign din = {strap_skip, divclk, strap_n, strap_mode, strap_ki, strap_kp, strap_integ,
                strap_band, cnt, bb, rst_n, clk};

  // RIPPLE COUNTER
  // Garbage through the searches. After the hand-over the loop is taken to be in lock at N,
  // so the prescaler gives M cycles a reference cycle while fc_en is high.
  always @(negedge clk) begin
    if (state < 4'd5)
      cnt = 10'h2a5;
    else if (fc_clr)
      cnt = 10'd0;
    else if (fc_en)
      cnt = cnt + 10'(m);
  end

  sairo_cosim wrap (.din, .dout);

  // A loop filter of its own, for the sequencer controls that the core's sequencer does not
  // drive yet
  logic        alone_load = 1'b0;
  logic        alone_force = 1'b0;
  logic [7:0]  alone_force_int = 8'h55;
  logic        alone_acquire = 1'b0;
  logic        alone_hold = 1'b0;
  logic [6:0]  alone_kpen;
  logic        alone_gear;
  logic [19:0] alone_word;
  logic [19:0] alone_word_next;

  sairo_dlf alone (
    .clk, .rst_n, .bb,
    .hold         (alone_hold),
    .integ_preset (8'h40),
    .load         (alone_load),
    .force_word   (alone_force),
    .force_int    (alone_force_int),
    .acquire      (alone_acquire),
    .shift_up     (1'b0),
    .shift_down   (1'b0),
    .shifting     (1'b0),
    .band_step    (8'd115),
    .long_run     (1'b0),
    .kp           (7'd33),
    .ki           (10'd100),
    .gear_step    (2'd1),
    .gear_changes (3'd4),
    .gear_limit   (10'd1023),
    .kpen         (alone_kpen),
    .gear         (alone_gear),
    .word         (alone_word),
    .word_next    (alone_word_next)
  );

  // RESULTS
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s (t = %0t)", what, $time);
    end
  endtask

  // REFERENCE MODEL
  // Integral word and MASH 1-1 written from the interface rules, updated at every edge
  // with the inputs seen just before it.
  localparam int WORD_MIN = 1 << 12;
  localparam int WORD_MAX = (254 << 12) - 1;

  int model_word;
  int model_acc1;
  int model_acc2;
  int model_carry2;
  int model_code;
  bit model_valid = 1'b0;
  int model_errors = 0;
  int wrap_errors = 0;
  int limit_errors = 0;
  int kp_last = 1;
  int ceiling_last = 1;
  int ratio_last = 0;
  bit reload_last = 1'b1;

  function automatic int centred(input int whole);
    int w = (whole << 12) | 'h800;
    if (w < WORD_MIN) return WORD_MIN;
    if (w > WORD_MAX) return WORD_MAX;
    return w;
  endfunction

  function automatic logic [14:0] thermometer(input int top);
    logic [14:0] t;
    for (int k = 0; k < 15; k++) t[k] = (top > k);
    return t;
  endfunction

  function automatic int ki_top(input int kp_code, input int ratio);
    int top = kp_code << (ratio + 2);
    return top > 1023 ? 1023 : top;
  endfunction

  always @(posedge clk) begin
    int sum1;
    int sum2;
    int carry1;
    int carry2;
    int size;
    int ceiling;
    int ratio;

    // outputs of the previous edge against its prediction
    if (model_valid) begin
      if (word !== 20'(model_word) || code !== 8'(model_code) ||
          ith !== thermometer(model_code >> 4) || ibin !== 4'(model_code & 15)) begin
        if (model_errors < 5)
          $display("model mismatch at %0t: word %h/%h code %0d/%0d", $time, word,
                   model_word, code, model_code);
        model_errors++;
      end
    end

    // cosim vector fields, from the interface table
    if (!written && (dout[6:0] !== kpen || dout[12:7] !== band || dout[27:13] !== ith ||
        dout[31:28] !== ibin || dout[35:32] !== m || dout[36] !== sw || dout[37] !== fc_en ||
        dout[38] !== fc_clr || dout[39] !== bias_en || dout[49:40] !== ki ||
        dout[50] !== gear || dout[51] !== div_rst || dout[52] !== lock ||
        dout[60:53] !== word[19:12]))
    begin
      if (wrap_errors < 5)
        $display("wrapper mismatch at %0t: dout %h", $time, dout);
      wrap_errors++;
    end

    // gain limits; the ki ceiling follows kp one edge late
    // Only a preset load may take kp up past the ceiling.
    ceiling = (dut.kp_ceiling == 0) ? 1 : int'(dut.kp_ceiling);
    ratio = int'(dut.ki_ratio);
    if (rst_n && ((int'(kp) > (ceiling > ceiling_last ? ceiling : ceiling_last) && int'(kp) > kp_last &&
                   !reload_last && !dut.u_pico.kp_reload) || kp < 7'd1 ||
        ki < 10'd1 || int'(ki) > ki_top(kp_last > int'(kp) ? kp_last : int'(kp),
                                         ratio > ratio_last ? ratio : ratio_last)))
      limit_errors++;
    kp_last = int'(kp);
    ceiling_last = ceiling;
    ratio_last = ratio;
    reload_last = dut.u_pico.kp_reload;

    // prediction for this edge
    if (!rst_n) begin
      model_word   = centred(int'(strap_integ));
      model_acc1   = 0;
      model_acc2   = 0;
      model_carry2 = 0;
      model_code   = model_word >> 12;
    end else begin
      if (dut.u_dlf.load) begin
        model_word = centred(int'(dut.integ_preset));
      end else if (dut.force_word) begin
        model_word = centred(int'(dut.force_int));
      end else if (dut.shift_up) begin
        model_word = model_word - (int'(dut.band_step) << 12);
        if (model_word < WORD_MIN) model_word = WORD_MIN;
      end else if (dut.shift_down) begin
        model_word = model_word + (int'(dut.band_step) << 12);
        if (model_word > WORD_MAX) model_word = WORD_MAX;
      end else if (!dut.hold) begin
        size = gear ? (int'(dut.gear_step) << 12) : int'(ki);
        if (!bb) model_word = model_word + size;
        else     model_word = model_word - size;
        if (model_word > WORD_MAX) model_word = WORD_MAX;
        if (model_word < WORD_MIN) model_word = WORD_MIN;
      end
      sum1 = model_acc1 + (model_word & 'hfff);
      carry1 = sum1 >> 12;
      model_acc1 = sum1 & 'hfff;
      sum2 = model_acc2 + model_acc1;
      carry2 = sum2 >> 12;
      model_acc2 = sum2 & 'hfff;
      model_code = (model_word >> 12) + carry1 + carry2 - model_carry2;
      model_carry2 = carry2;
    end
    model_valid = 1'b1;
  end

  // PATTERNS
  // xorshift32 with a fixed seed, for reproducible noisy bb patterns
  int unsigned seed = 32'h2545f491;

  function automatic bit chance(input int percent);
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return (seed % 100) < percent;
  endfunction

  // DRIVERS
  task automatic step(input logic b);
    @(negedge clk);
    bb = b;
    @(posedge clk);
    #0.5;
  endtask

  task automatic start(input logic [5:0] band_value, input logic [7:0] integ, input logic [6:0] kp_value,
                       input logic [9:0] ki_value, input logic [1:0] mode, input logic [4:0] n);
    @(negedge clk);
    rst_n       = 1'b0;
    bb          = 1'b0;
    reg_we      = 1'b0;
    strap_band  = band_value;
    strap_integ = integ;
    strap_kp    = kp_value;
    strap_ki    = ki_value;
    strap_mode  = mode;
    strap_n     = n;
    strap_skip  = 1'b1;
    repeat (3) @(posedge clk);
    #0.5;
    written = 1'b0;
  endtask

  // The first edge out of reset samples the bb left by start (0).
  task automatic release_reset;
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #0.5;
  endtask

  // A register access takes one loop cycle, with bb left as it was.
  task automatic write_reg(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    written   = 1'b1;
    @(posedge clk);
    #0.5;
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] address, output logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    @(posedge clk);
    #0.5;
    data = reg_rdata;
  endtask

  task automatic set_mode(input logic [1:0] mode);
    write_reg(CTRL, ctrl(mode, 1'b0, dut.n, dut.skip));
  endtask

  // Long runs of equal bb are the point of many cases, so loss of lock is kept off there.
  // The gear closes on four changes.
  task automatic no_slip;
    write_reg(LOCKCFG, lockcfg(4'd4, 6'd63, 3'd4, 3'd7));
  endtask

  // The slower kp rate and the higher ceiling that the direction and limit cases were
  // counted for; written in the gear, where PICO does not update.
  task automatic slow_pico;
    write_reg(STEP, step_value(3'd6, 2'd0, 2'd1, 7'd64, 2'd2));
  endtask

  // From the release edge (bb = 0), four changes on 1, 0, 1, 0 close the gear at the last
  // under no_slip.
  task automatic leave_gear;
    step(1'b1);
    step(1'b0);
    step(1'b1);
    step(1'b0);
  endtask

  // DSM mean over 4096 cycles in hold, against the frozen word
  task automatic check_mean(input string what);
    longint total = 0;
    logic [19:0] frozen;
    int low = 255;
    int high = 0;
    set_mode(2'd2);
    step(1'b0);
    frozen = word;
    for (int i = 0; i < 4096; i++) begin
      step(i[0]);
      total += longint'(code);
      if (int'(code) < low) low = int'(code);
      if (int'(code) > high) high = int'(code);
    end
    check(word == frozen, {what, ": word frozen in hold"});
    check(kpen == 7'd0, {what, ": kpen parked in hold"});
    check(total - longint'(frozen) <= 1 && longint'(frozen) - total <= 1,
          $sformatf("%s: DSM sum %0d against word %0d over 4096 cycles", what, total, frozen));
    check(low >= int'(frozen[19:12]) - 1 && high <= int'(frozen[19:12]) + 2,
          $sformatf("%s: DSM codes %0d..%0d within word -1..+2", what, low, high));
  endtask

  // TESTS
  initial begin
    int count;
    int peak;
    int low;
    int high;
    int tally;
    int updates;
    bit ok;
    logic b;
    logic [15:0] data;
    logic [9:0] ki_before;
    logic [6:0] kp_before;
    logic [19:0] word_before;
    int same;
    int late;
    int model_last;

    // RESET VALUES
    // two strap sets with every field different
    start(6'h2a, 8'h93, 7'd21, 10'd150, 2'd0, 5'd13);
    check(band == 6'h2a && m == 4'd6 && sw == 1'b1, "reset band, m and sw from straps (N = 13)");
    check(word == 20'h93800 && code == 8'h93, "reset word and code from strap_integ");
    check(ith == 15'h01ff && ibin == 4'h3, "reset thermometer and binary DAC bits");
    check(kp == 7'd21 && ki == 10'd150, "reset kp and ki from straps");
    check(kpen == 7'h7f && gear == 1'b1, "gear on and kpen all ones in reset");
    check(fc_en == 1'b0 && fc_clr == 1'b1 && bias_en == 1'b1 && div_rst == 1'b0,
          "counter, bias and divider controls with skip set");

    start(6'h15, 8'h4c, 7'd9, 10'd17, 2'd1, 5'd16);
    check(band == 6'h15 && m == 4'd8 && sw == 1'b0, "reset band, m and sw from straps (N = 16)");
    check(word == 20'h4c800 && code == 8'h4c && ith == 15'h000f && ibin == 4'hc,
          "reset word and DAC bits, second set");
    check(kp == 7'd9 && ki == 10'd17, "reset kp and ki, second set");

    start(6'h00, 8'h00, 7'd100, 10'd0, 2'd0, 5'd12);
    check(word == 20'h01000 && code == 8'd1, "strap_integ 0 starts at the low rail");
    check(kp == 7'd100 && !kp_at_ceiling, "strap_kp above the ceiling is kept");
    check(ki == 10'd1, "strap_ki 0 starts at the ki floor");

    start(6'h00, 8'hff, 7'd0, 10'd5, 2'd0, 5'd12);
    check(word == 20'hfdfff && code == 8'd253, "strap_integ 255 starts at the high rail");
    check(kp == 7'd1, "strap_kp 0 starts at the kp floor");

    // A reset of one edge must load the gains from the straps, whatever the registers held.
    start(6'h00, 8'd100, 7'd10, 10'd50, 2'd1, 5'd12);
    release_reset;
    write_reg(STEP, step_value(3'd6, 2'd0, 2'd1, 7'd5, 2'd0));
    @(negedge clk);
    rst_n = 1'b0;
    strap_kp = 7'd40;
    strap_ki = 10'd300;
    @(posedge clk);
    #0.5;
    release_reset;
    check(kp == 7'd40 && ki == 10'd300 && dut.kp_ceiling == 7'd20,
          $sformatf("one reset edge loads kp %0d and ki %0d under the reset ceilings", kp, ki));

    start(6'h00, 8'd100, 7'd10, 10'd1000, 2'd0, 5'd12);
    check(ki == 10'd80, $sformatf("strap_ki 1000 with kp 10 starts at 8 kp (%0d)", ki));

    start(6'h00, 8'd100, 7'd10, 10'd50, 2'd0, 5'd9);
    check(m == 4'd6 && sw == 1'b0 && dut.n == 5'd12, "strap N 9 is read as 12");
    read_reg(STATUS, data);
    check(data[5], "strap N 9 sets the N-refused flag");
    start(6'h00, 8'd100, 7'd10, 10'd50, 2'd0, 5'd20);
    check(m == 4'd8 && sw == 1'b0, "strap N 20 is read as 16");

    // GEAR CLOSURE
    // six changes on consecutive samples close it at the sixth
    start(6'h10, 8'h80, 7'd37, 10'd0, 2'd1, 5'd14);
    release_reset;
    step(1'b0);
    check(kpen == 7'h7f && gear, "gear on with bb constant after reset");
    step(1'b1);
    step(1'b0);
    step(1'b1);
    step(1'b0);
    step(1'b1);
    check(kpen == 7'h7f && gear, "gear still on after five changes");
    step(1'b0);
    check(kpen == 7'd37 && !gear, "shift down to kp at the edge of the sixth change");
    step(1'b1);
    check(kpen == 7'd37 && !gear, "gear stays off");

    // changes every third sample never reach four among eight samples
    start(6'h10, 8'h80, 7'd37, 10'd0, 2'd1, 5'd14);
    release_reset;
    count = 0;
    for (int i = 0; i < 300; i++) begin
      step(((i + 1) / 3) % 2 == 1);
      if (gear) count++;
    end
    check(count == 300, $sformatf("changes three samples apart keep the gear on (%0d of 300)", count));

    // A 1, 1, 0, 0 cycle reaches four changes at most and closes the gear at its eighth
    // sample, the release edge (bb = 0) being the first, in two rotations.
    start(6'h10, 8'h80, 7'd37, 10'd0, 2'd1, 5'd14);
    release_reset;
    count = 0;
    for (int i = 0; i < 20 && gear; i++) begin
      step(((i + 1) / 2) % 2 == 1);
      count++;
    end
    check(count == 7 && !gear && kpen == 7'd37,
          $sformatf("0, 0, 1, 1 repeated closes the gear at the eighth sample (edge %0d)", count));

    start(6'h10, 8'h80, 7'd37, 10'd0, 2'd1, 5'd14);
    release_reset;
    count = 0;
    for (int i = 0; i < 20 && gear; i++) begin
      step((i / 2) % 2 == 0);
      count++;
    end
    check(count == 7 && !gear && kpen == 7'd37,
          $sformatf("0, 1, 1, 0 repeated closes the gear at the eighth sample (edge %0d)", count));

    // seven samples of the cycle, then one that breaks it and a constant bb
    start(6'h10, 8'h80, 7'd37, 10'd0, 2'd1, 5'd14);
    release_reset;
    count = 0;
    for (int i = 0; i < 6; i++) begin
      step(((i + 1) / 2) % 2 == 1);
      if (gear) count++;
    end
    for (int i = 0; i < 30; i++) begin
      step(1'b0);
      if (gear) count++;
    end
    check(count == 36, $sformatf("a cycle broken at its eighth sample keeps the gear on (%0d of 36)", count));

    // period 4 with one or three ones a period is no limit cycle of the bank
    start(6'h10, 8'h80, 7'd37, 10'd0, 2'd1, 5'd14);
    release_reset;
    count = 0;
    for (int i = 0; i < 100; i++) begin
      step(i % 4 == 3);
      if (gear) count++;
    end
    for (int i = 0; i < 100; i++) begin
      step(i % 4 != 3);
      if (gear) count++;
    end
    check(count == 200, $sformatf("1, 0, 0, 0 and 1, 1, 1, 0 keep the gear on (%0d of 200)", count));

    // closure on four: bb of 1, 0, 0, 0, 0, 1, 0 after the LOCKCFG write edge (bb = 0)
    // makes the fourth change at the eighth sample, counted from the write edge, whose own
    // change is still in the window. The pattern is not a 1, 1, 0, 0 cycle.
    start(6'h10, 8'h80, 7'd37, 10'd0, 2'd1, 5'd14);
    release_reset;
    no_slip;
    count = 0;
    for (int i = 0; i < 20 && gear; i++) begin
      step(i == 0 || i == 5);
      count++;
    end
    check(count == 7 && !gear,
          $sformatf("four changes among eight samples close the gear at the fourth (edge %0d)", count));

    // timeout at gear_limit edges, release edge included
    start(6'h10, 8'h80, 7'd37, 10'd0, 2'd1, 5'd14);
    release_reset;
    count = gear ? 1 : 0;
    for (int i = 0; i < 1100 && gear; i++) begin
      step(1'b0);
      if (gear) begin
        count++;
        if (kpen != 7'h7f) count = -10000;
      end
    end
    check(count == 1022 && !gear && kpen == 7'd37,
          $sformatf("gear clears at the 1023rd edge with bb constant (on after %0d edges)", count));

    // closure and timeout fields
    start(6'h10, 8'h80, 7'd37, 10'd0, 2'd1, 5'd14);
    release_reset;
    write_reg(LOCKCFG, lockcfg(4'd8, 6'd8, 3'd2, 3'd0));
    count = gear ? 2 : -1000;
    for (int i = 0; i < 200 && gear; i++) begin
      step(1'b0);
      if (gear) count++;
    end
    check(count == 126, $sformatf("gear_limit field 0 ends the gear at the 127th edge (%0d)", count));

    start(6'h10, 8'h80, 7'd37, 10'd0, 2'd1, 5'd14);
    release_reset;
    write_reg(LOCKCFG, lockcfg(4'd8, 6'd8, 3'd2, 3'd7));
    step(1'b1);
    check(gear, "gear_changes 2: on after one change");
    step(1'b0);
    check(!gear && kpen == 7'd37, "gear_changes 2: off at the second change");

    // GEAR INTEGRAL STEP
    // whole LSB a cycle in the gear, ki after it
    start(6'h10, 8'h80, 7'd20, 10'd128, 2'd1, 5'd14);
    release_reset;
    check(word == 20'h81800, "release edge in the gear adds one whole LSB on bb = 0");
    step(1'b0);
    check(word == 20'h82800, "gear step 1 adds 0x1000 on bb = 0");
    step(1'b1);
    check(word == 20'h81800, "gear step 1 subtracts 0x1000 on bb = 1");
    write_reg(STEP, step_value(3'd6, 2'd0, 2'd3, 7'd64, 2'd2));
    check(word == 20'h80800, "the STEP write edge still steps by the old gear step");
    step(1'b1);
    check(word == 20'h7d800, "gear step 3 subtracts 0x3000 on bb = 1");
    step(1'b0);
    check(word == 20'h80800, "gear step 3 adds 0x3000 on bb = 0");
    write_reg(STEP, step_value(3'd6, 2'd0, 2'd0, 7'd64, 2'd2));
    step(1'b1);
    check(gear && word == 20'h83800, "gear step 0 holds the word");
    write_reg(STEP, STEP_RESET);
    for (int i = 0; i < 10 && gear; i++) step(i[0]);
    check(!gear, "gear closed by alternating bb");
    word_before = word;
    step(1'b0);
    check(word == word_before + 20'd128, "after the gear bb = 0 adds ki at the next edge");
    word_before = word;
    step(1'b1);
    check(word == word_before - 20'd128, "after the gear bb = 1 subtracts ki at the next edge");

    // KP UNTOUCHED DURING THE GEAR
    // 1000 equal samples would raise kp by 15 codes if PICO ran in the gear.
    start(6'h10, 8'd100, 7'd20, 10'd40, 2'd0, 5'd14);
    release_reset;
    repeat (1000) step(1'b0);
    check(gear && kp == 7'd20 && ki == 10'd40,
          $sformatf("kp and ki untouched over 1001 edges in the gear (kp %0d, ki %0d)", kp, ki));

    // SEQUENCER CONTROLS ON THE LOOP FILTER
    start(6'h10, 8'd100, 7'd20, 10'd40, 2'd1, 5'd14);
    check(alone_word == 20'h40800 && alone_gear && alone_kpen == 7'h7f, "lone loop filter reset");
    release_reset;
    no_slip;
    leave_gear;
    check(!alone_gear && alone_kpen == 7'd33, "lone loop filter leaves the gear");

    @(negedge clk);
    alone_force = 1'b1;
    alone_force_int = 8'h55;
    for (int i = 0; i < 6; i++) step(i[0]);
    check(alone_word == 20'h55800 && alone_kpen == 7'd0 && !alone_gear,
          "force_word holds {force_int, 0x800} with kpen 0");
    @(negedge clk);
    alone_force_int = 8'h00;
    step(1'b0);
    check(alone_word == 20'h01000, "force_int 0 gives the low rail");
    @(negedge clk);
    alone_force_int = 8'hff;
    step(1'b1);
    check(alone_word == 20'hfdfff, "force_int 255 gives the high rail");
    @(negedge clk);
    alone_force_int = 8'h60;
    step(1'b1);

    // acquire in the last forced cycle: the gear is on from that edge
    @(negedge clk);
    alone_acquire = 1'b1;
    bb = 1'b0;
    check(!alone_gear, "gear off while acquire is high");
    @(posedge clk);
    #0.5;
    alone_acquire = 1'b0;
    alone_force = 1'b0;
    check(alone_gear && alone_kpen == 7'd0 && alone_word == 20'h60800,
          "acquire edge: gear on, word and kpen still forced");
    step(1'b0);
    check(alone_gear && alone_kpen == 7'h7f && alone_word == 20'h61800,
          "first gear edge after acquire steps one whole LSB");
    step(1'b1);
    step(1'b0);
    step(1'b1);
    check(alone_gear, "three changes after acquire keep the gear");

    // acquire while the gear runs clears its history
    @(negedge clk);
    alone_acquire = 1'b1;
    bb = 1'b0;
    @(posedge clk);
    #0.5;
    alone_acquire = 1'b0;
    step(1'b1);
    check(alone_gear, "a change just after a second acquire does not close the gear");
    step(1'b0);
    step(1'b1);
    step(1'b0);
    check(alone_gear, "three changes after the second acquire keep the gear");
    step(1'b1);
    check(!alone_gear && alone_kpen == 7'd33, "four changes after the second acquire close it");

    @(negedge clk);
    alone_load = 1'b1;
    @(posedge clk);
    #0.5;
    alone_load = 1'b0;
    check(alone_word == 20'h40800, "load takes the word to the preset");

    @(negedge clk);
    alone_hold = 1'b1;
    alone_force = 1'b1;
    alone_force_int = 8'h70;
    @(posedge clk);
    #0.5;
    alone_force = 1'b0;
    word_before = alone_word;
    for (int i = 0; i < 20; i++) step(i[1]);
    check(word_before == 20'h70800 && alone_word == word_before && alone_kpen == 7'd0,
          "hold keeps a forced word with kpen 0");
    @(negedge clk);
    alone_hold = 1'b0;

    // INTEGRAL PATH
    // The code must follow the model at the same edge; the model one edge late must not fit.
    start(6'h10, 8'h7f, 7'd20, 10'd1023, 2'd1, 5'd14);
    release_reset;
    same = 0;
    late = 0;
    model_last = model_code;
    for (int i = 0; i < 64; i++) begin
      step(i < 40 ? 1'b0 : 1'b1);
      if (int'(code) == model_code) same++;
      if (int'(code) == model_last) late++;
      model_last = model_code;
    end
    check(same == 64, $sformatf("code follows the model with one cycle of latency (%0d of 64)", same));
    check(late < 40, $sformatf("a one-cycle-late model does not fit (%0d of 64)", late));

    // clamp at the high rail with no wrap of the DSM output, with the band step off
    start(6'h10, 8'd250, 7'd20, 10'd1023, 2'd1, 5'd14);
    release_reset;
    no_slip;
    write_reg(BAND, 16'h0010);
    leave_gear;
    low = 255;
    high = 0;
    for (int i = 0; i < 200; i++) begin
      step(1'b0);
      if (i > 100) begin
        if (int'(code) < low) low = int'(code);
        if (int'(code) > high) high = int'(code);
      end
    end
    check(word == 20'hfdfff, "word clamped at {253, 0xfff}");
    check(low >= 252 && high == 255, $sformatf("high-rail codes %0d..%0d, no wrap", low, high));
    check_mean("high rail");

    // clamp at the low rail, reached after about 100 steps of ki 160
    start(6'h10, 8'd4, 7'd20, 10'd1023, 2'd1, 5'd14);
    release_reset;
    no_slip;
    write_reg(BAND, 16'h0010);
    leave_gear;
    low = 255;
    high = 0;
    for (int i = 0; i < 300; i++) begin
      step(1'b1);
      if (i > 200) begin
        if (int'(code) < low) low = int'(code);
        if (int'(code) > high) high = int'(code);
      end
    end
    check(word == 20'h01000, "word clamped at {1, 0x000}");
    check(low == 0 && high <= 3, $sformatf("low-rail codes %0d..%0d, no wrap", low, high));
    check_mean("low rail");

    // the gear step also stops at the rails
    start(6'h10, 8'd252, 7'd20, 10'd1, 2'd1, 5'd14);
    release_reset;
    repeat (5) step(1'b0);
    check(gear && word == 20'hfdfff, "gear steps stop at the high rail");

    // DSM mean at several fractions, each after leaving the gear with net zero
    start(6'h10, 8'd100, 7'd20, 10'd1023, 2'd1, 5'd14);
    release_reset;
    check_mean("fraction 0x800, gear on");

    start(6'h10, 8'd100, 7'd20, 10'd1023, 2'd1, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    step(1'b0);
    check_mean("fraction 0xbff");

    start(6'h10, 8'd100, 7'd20, 10'd1023, 2'd1, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    step(1'b1);
    step(1'b1);
    check_mean("fraction 0x002");

    start(6'h10, 8'd100, 7'd20, 10'd1, 2'd1, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    step(1'b0);
    check_mean("fraction 0x801");

    start(6'h10, 8'd100, 7'd20, 10'd683, 2'd1, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    repeat (3) step(1'b1);
    check_mean("fraction 0x000 after 3 x 683 down");

    // HOLD AND TRACK
    // hold from reset: P bank parked, word frozen, DSM running
    start(6'h10, 8'd77, 7'd20, 10'd150, 2'd2, 5'd14);
    check(kpen == 7'd0, "hold parks kpen in reset");
    release_reset;
    count = 0;
    low = 255;
    high = 0;
    for (int i = 0; i < 200; i++) begin
      step(i[1]);
      if (kpen != 7'd0 || word != 20'h4d800) count++;
      if (int'(code) < low) low = int'(code);
      if (int'(code) > high) high = int'(code);
    end
    check(count == 0, "hold keeps kpen at 0 and the word frozen");
    check(low == 77 && high == 78, $sformatf("DSM runs in hold (codes %0d..%0d)", low, high));
    check(kp == 7'd20 && ki == 10'd150, "gains frozen in hold");

    // hold entered by CTRL in calibrate mode, then left
    start(6'h10, 8'd100, 7'd30, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    set_mode(2'd2);
    step(1'b0);
    word_before = word;
    kp_before = kp;
    ki_before = ki;
    count = 0;
    for (int i = 0; i < 3000; i++) begin
      step(1'b0);
      if (kpen != 7'd0 || word != word_before) count++;
    end
    check(count == 0 && kp == kp_before && ki == ki_before,
          "hold by CTRL: word, kpen and gains frozen over 3000 edges");
    set_mode(2'd0);
    count = 0;
    for (int i = 0; i < 4; i++) begin
      step(1'b0);
      if (gear) count++;
    end
    check(count > 0 && word != word_before, "leaving hold reacquires: the gear runs again");

    // track: gains frozen on a pattern that would move them
    start(6'h10, 8'd100, 7'd20, 10'd40, 2'd1, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    repeat (2000) step(1'b0);
    check(kp == 7'd20 && ki == 10'd40 && kpen == 7'd20, "track strap keeps kp and ki");

    start(6'h10, 8'd100, 7'd8, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    repeat (640) step(1'b0);
    set_mode(2'd1);
    kp_before = kp;
    ki_before = ki;
    repeat (5000) step(1'b0);
    check(kp_before > 7'd8 && kp == kp_before && ki == ki_before && kpen == kp,
          $sformatf("track by CTRL freezes kp at %0d and ki at %0d", kp, ki));

    // PICO DIRECTIONS
    // constant bb raises kp, alternating bb lowers it
    start(6'h10, 8'd100, 7'd20, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    slow_pico;
    leave_gear;
    check(kp == 7'd20, "kp untouched until the gear ends");
    repeat (672) step(1'b0);
    check(kp == 7'd30 && kpen == 7'd30, $sformatf("672 equal neighbours raise kp 20 -> 30 (%0d)", kp));
    check(ki == 10'd40, "ki moves far slower than kp");

    start(6'h10, 8'd100, 7'd40, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    slow_pico;
    leave_gear;
    for (int i = 0; i < 608; i++) step(i[0]);
    check(kp == 7'd30 && kpen == 7'd30,
          $sformatf("608 alternating samples lower kp 40 -> 30 (%0d)", kp));

    // ki from the lag-two sign
    start(6'h10, 8'd100, 7'd30, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    slow_pico;
    leave_gear;
    ki_before = ki;
    for (int i = 0; i < 8192; i++) step(i[1]);
    check(ki == ki_before - 10'd2, $sformatf("pattern ++-- lowers ki by 2 in 8192 updates (%0d)", ki));
    // A lag-1 product of zero lies under kp's target of 4/64, so each four updates lower
    // kp by four times the bias of 8/8192 a step: 8192 updates take 30.5 to 22.5.
    check(kp == 7'd22, $sformatf("pattern ++-- lowers kp 30 -> 22, under its lag-1 target (%0d)", kp));

    // kp's lag-1 target: 68 equal and 60 unequal neighbours in every 128 updates give a
    // product of 8/128 = 4/64, so kp holds (it would rise to 38 with no target and fall to
    // 22 with twice the bias).
    start(6'h10, 8'd100, 7'd30, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    slow_pico;
    leave_gear;
    for (int i = 0; i < 8192; i++) step((i % 128) < 60 ? i[0] : 1'b0);
    check(kp == 7'd30, $sformatf("a lag-1 product of 4/64 holds kp at 30 (%0d)", kp));

    start(6'h10, 8'd100, 7'd30, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    slow_pico;
    leave_gear;
    repeat (4096) step(1'b1);
    check(ki == 10'd41, $sformatf("constant bb raises ki by 1 in 4096 updates (%0d)", ki));
    check(kp == 7'd64 && !cal_failed, "constant bb takes kp to the ceiling without a failure");

    // step sizes from STEP: kp one code per 16, ki one per 2^(4 + 6 + 1)
    start(6'h10, 8'd100, 7'd20, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    write_reg(STEP, step_value(3'd4, 2'd1, 2'd1, 7'd64, 2'd2));
    repeat (167) step(1'b0);
    check(kp == 7'd30, $sformatf("kp rate 4: 168 equal neighbours raise kp 20 -> 30 (%0d)", kp));
    start(6'h10, 8'd100, 7'd40, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    write_reg(STEP, step_value(3'd4, 2'd1, 2'd1, 7'd64, 2'd2));
    repeat (4095) step(1'b0);
    check(ki == 10'd42, $sformatf("ki rate 1 over kp rate 4: 4096 updates raise ki by 2 (%0d)", ki));

    // KP CEILING
    // 5000 updates of bb = 1 from 60: about 4700 of them at the ceiling
    start(6'h10, 8'd100, 7'd60, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    slow_pico;
    leave_gear;
    peak = 0;
    for (int i = 0; i < 5000; i++) begin
      step(1'b1);
      if (int'(kp) > peak) peak = int'(kp);
      if (int'(kpen) > peak) peak = int'(kpen);
    end
    check(peak == 64 && kp == 7'd64 && kp_at_ceiling,
          $sformatf("kp stops at the ceiling of 64 (peak %0d)", peak));
    check(!cal_failed && kp == 7'd64, "4700 updates at the ceiling are no failure");
    for (int i = 0; i < 32; i++) step(i[0]);
    check(kp == 7'd64, "kp stays at the ceiling after 32 steps down");
    for (int i = 0; i < 32; i++) step(i[0]);
    check(kp == 7'd63, "kp leaves the ceiling after 64 steps down");
    read_reg(STATUS, data);
    check(!data[4], "STATUS kp at ceiling clear below it");

    // a lowered ceiling stops rises at once and leaves the walk down to PICO
    write_reg(STEP, step_value(3'd6, 2'd0, 2'd1, 7'd40, 2'd2));
    kp_before = kp;
    repeat (200) step(1'b1);
    check(kp == kp_before && kp > 7'd40 && !kp_at_ceiling,
          $sformatf("ceiling written to 40 holds kp at %0d (%0d)", kp_before, kp));
    count = 0;
    for (int i = 0; i < 1600 && kp > 7'd40; i++) begin
      step(i[0]);
      count++;
    end
    check(kp == 7'd40 && kp_at_ceiling, $sformatf("alternating samples take kp down to 40 (%0d edges)", count));
    repeat (300) step(1'b1);
    check(kp == 7'd40 && kp_at_ceiling, $sformatf("equal samples keep kp at the ceiling of 40 (%0d)", kp));
    read_reg(STATUS, data);
    check(data[4], "STATUS kp at ceiling");
    write_reg(STEP, step_value(3'd4, 2'd0, 2'd1, 7'd0, 2'd2));
    for (int i = 0; i < 640; i++) step(i[0]);
    repeat (100) step(1'b1);
    check(kp == 7'd1 && kp_at_ceiling && !cal_failed, $sformatf("a ceiling of 0 is read as 1 (%0d)", kp));

    // CEILING AND PRESETS
    // At the reset STEP a preset of 64 is kept through the pull-in, PICO walks it down to
    // the ceiling of 20 and never above, and a preset of 10 rises to the ceiling and stops.
    start(6'h10, 8'd100, 7'd64, 10'd64, 2'd0, 5'd14);
    release_reset;
    write_reg(LOCKCFG, lockcfg(4'd4, 6'd63, 3'd6, 3'd7));
    for (int i = 0; i < 6; i++) step(~i[0]);
    check(!gear && kp == 7'd64 && kpen == 7'd64 && !kp_at_ceiling,
          $sformatf("preset 64 kept above the ceiling after the gear (kp %0d, kpen %0d)", kp, kpen));
    peak = 0;
    repeat (200) begin
      step(1'b1);
      if (int'(kp) > peak) peak = int'(kp);
    end
    check(peak == 64 && kp == 7'd64, $sformatf("equal samples never raise kp above its preset (peak %0d)", peak));
    seed = 32'h7c0ffee1;
    b = 1'b0;
    count = 0;
    late = 0;
    // Stops well before kp reaches its floor, where the floor rail would restart it
    for (int i = 0; i < 3000; i++) begin
      kp_before = kp;
      b = b ^ chance(60);
      step(b);
      if (kp > kp_before && kp > 7'd20) count++;
      if (late == 0 && kp <= 7'd20) late = i + 1;
    end
    check(count == 0 && late > 0 && kp <= 7'd20 && !cal_failed,
          $sformatf("PICO walks kp down to the ceiling (at update %0d, %0d rises above it, kp %0d)",
                    late, count, kp));
    peak = 0;
    repeat (3) begin
      repeat (200) begin
        step(b);
        if (int'(kp) > peak) peak = int'(kp);
      end
      b = ~b;
    end
    check(peak == 20 && kp == 7'd20 && kp_at_ceiling,
          $sformatf("runs of equal samples then stop kp at the ceiling of 20 (peak %0d)", peak));

    start(6'h10, 8'd100, 7'd10, 10'd64, 2'd0, 5'd14);
    release_reset;
    write_reg(LOCKCFG, lockcfg(4'd4, 6'd63, 3'd6, 3'd7));
    for (int i = 0; i < 6; i++) step(~i[0]);
    check(!gear && kp == 7'd10, $sformatf("preset 10 after the gear (%0d)", kp));
    peak = 0;
    b = 1'b1;
    repeat (3) begin
      repeat (200) begin
        step(b);
        if (int'(kp) > peak) peak = int'(kp);
      end
      b = ~b;
    end
    check(peak == 20 && kp == 7'd20 && kp_at_ceiling,
          $sformatf("a preset under the ceiling rises no higher than it (peak %0d)", peak));

    // KI CEILING RELATIVE TO KP
    start(6'h10, 8'd100, 7'd20, 10'd300, 2'd1, 5'd14);
    check(ki == 10'd160, $sformatf("strap ki 300 starts at 8 kp (%0d)", ki));
    release_reset;
    no_slip;
    write_reg(STEP, step_value(3'd4, 2'd0, 2'd1, 7'd20, 2'd2));
    write_reg(KI, 16'd300);
    leave_gear;
    check(ki == 10'd300, "ki 300 under 16 kp (320)");
    write_reg(STEP, step_value(3'd6, 2'd0, 2'd1, 7'd64, 2'd1));
    step(1'b0);
    check(ki == 10'd160, $sformatf("ratio 8: ki pulled to 8 kp (%0d)", ki));
    write_reg(STEP, step_value(3'd6, 2'd0, 2'd1, 7'd64, 2'd3));
    step(1'b0);
    check(ki == 10'd160, "a higher ratio does not raise ki");
    write_reg(STEP, step_value(3'd6, 2'd0, 2'd1, 7'd5, 2'd0));
    step(1'b0);
    step(1'b0);
    check(kp == 7'd20 && ki == 10'd80,
          $sformatf("ratio 4 takes ki to 80, a ceiling of 5 leaves kp 20 in track (%0d, %0d)", kp, ki));

    // in calibrate mode PICO raises ki against a falling kp
    start(6'h10, 8'd100, 7'd12, 10'd180, 2'd0, 5'd14);
    release_reset;
    no_slip;
    slow_pico;
    leave_gear;
    for (int i = 0; i < 448; i++) step(i[0]);
    check(kp == 7'd5 && ki == 10'd80, $sformatf("ki follows 16 kp down (kp %0d, ki %0d)", kp, ki));

    // CALIBRATION FAILURE
    // kp pushed into its floor on every update fails after one window of 4096
    start(6'h10, 8'd100, 7'd5, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    count = 0;
    for (int i = 0; i < 5000; i++) begin
      step(i[0]);
      if (kp == 7'd1) count++;
      if (cal_failed) break;
    end
    check(cal_failed && count == 4096,
          $sformatf("calibration fails after 4096 updates at the kp floor (%0d)", count));
    check(kp == 7'd5 && ki == 10'd40, "failed calibration restores the strap gains");
    read_reg(STATUS, data);
    check(data[3] && !data[2], "STATUS calibration failed, not done");
    repeat (200) step(1'b0);
    check(kp == 7'd5, "no update after a failed calibration");

    // the window is dropped off the rail: 3000 at the floor, 100 equal, 3000 more
    start(6'h10, 8'd100, 7'd1, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    for (int i = 0; i < 3000; i++) step(i[0]);
    check(kp == 7'd1, "kp at its floor after 3000 alternating samples");
    repeat (100) step(1'b1);
    check(kp > 7'd1, $sformatf("100 equal samples lift kp off the floor (%0d)", kp));
    for (int i = 0; i < 3000; i++) step(i[0]);
    check(kp == 7'd1 && !cal_failed, "fewer than 4096 updates at the floor since leaving it: no failure");

    // kp at its floor moving away (lag-1 correlation +0.6) does not fail
    start(6'h10, 8'd100, 7'd1, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    seed = 32'h2545f491;
    b = 1'b0;
    ok = 1'b1;
    for (int i = 0; i < 4096; i++) begin
      b = b ^ chance(20);
      step(b);
      if (cal_failed) ok = 1'b0;
    end
    check(ok && kp > 7'd1, $sformatf("kp at its floor rising with noise: no failure (kp %0d)", kp));

    // kp pushed into its floor with probability 0.8 fails
    start(6'h10, 8'd100, 7'd2, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    seed = 32'h2545f491;
    b = 1'b0;
    count = 0;
    for (int i = 0; i < 8192 && !cal_failed; i++) begin
      b = b ^ chance(80);
      step(b);
      count++;
    end
    check(cal_failed && kp == 7'd2, $sformatf("noisy push into the kp floor fails (after %0d)", count));

    // ki strapped at 1 with lag-2 correlation +0.6 rises and does not fail
    start(6'h10, 8'd100, 7'd30, 10'd1, 2'd0, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    seed = 32'h1f123bb5;
    ok = 1'b1;
    updates = 0;
    for (int i = 0; i < 8192; i++) begin
      b = dut.u_pico.bb_2 ^ chance(20);
      step(b);
      if (cal_failed) ok = 1'b0;
    end
    check(ok && ki >= 10'd2, $sformatf("ki strapped at 1 and rising: no failure (ki %0d)", ki));

    // a slower rise (lag-2 correlation +0.2) keeps the code at 1 for two whole windows
    start(6'h10, 8'd100, 7'd30, 10'd1, 2'd0, 5'd14);
    release_reset;
    no_slip;
    slow_pico;
    leave_gear;
    seed = 32'h1f123bb5;
    ok = 1'b1;
    for (int i = 0; i < 8192; i++) begin
      b = dut.u_pico.bb_2 ^ chance(40);
      step(b);
      if (cal_failed) ok = 1'b0;
    end
    check(ok && ki == 10'd1 && dut.u_pico.ki_acc > 26'h18000,
          $sformatf("ki at 1 rising at 0.2 an update: no failure over two windows (ki %0d)", ki));

    // ki pushed into its floor with probability 0.8 fails
    start(6'h10, 8'd100, 7'd30, 10'd1, 2'd0, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    seed = 32'h1f123bb5;
    count = 0;
    tally = 0;
    for (int i = 0; i < 8192 && !cal_failed; i++) begin
      b = dut.u_pico.bb_2 ^ chance(80);
      tally += (b == dut.u_pico.bb_2) ? -1 : 1;
      step(b);
      count++;
    end
    check(cal_failed && ki == 10'd1 && kp == 7'd30,
          $sformatf("noisy push into the ki floor fails (after %0d, tally %0d)", count, tally));

    // ki strapped at 1023 (ratio 32, so kp's walk leaves the ceiling above 1023) and pushed up
    start(6'h10, 8'd100, 7'd64, 10'd1023, 2'd0, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    write_reg(STEP, step_value(3'd6, 2'd0, 2'd1, 7'd64, 2'd3));
    write_reg(KI, 16'd1023);
    seed = 32'h0badcafe;
    count = 0;
    low = 1023;
    for (int i = 0; i < 8192 && !cal_failed; i++) begin
      b = dut.u_pico.bb_2 ^ chance(20);
      step(b);
      if (int'(ki) < low) low = int'(ki);
      count++;
    end
    check(low == 1023, $sformatf("ki stays at 1023 when pushed up (least %0d)", low));
    check(cal_failed && ki == 10'd1023, $sformatf("push into the ki top rail fails (after %0d)", count));

    // defaults from the registers are the gains kept on failure
    start(6'h10, 8'd100, 7'd30, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    write_reg(KP, 16'd6);
    write_reg(KI, 16'd40);
    for (int i = 0; i < 8000 && !cal_failed; i++) step(i[0]);
    check(cal_failed && kp == 7'd6 && ki == 10'd40, $sformatf(
          "failure keeps the register gains (kp %0d, ki %0d)", kp, ki));

    // a start clears the failure and begins again from the presets
    write_reg(CTRL, ctrl(2'd0, 1'b1, 5'd14, 1'b1));
    step(1'b0);
    check(!cal_failed && kp == 7'd6 && ki == 10'd40, "start clears the failure");

    // CALIBRATION DONE
    start(6'h10, 8'd100, 7'd30, 10'd40, 2'd0, 5'd14);
    release_reset;
    no_slip;
    leave_gear;
    seed = 32'h600dd00d;
    for (int i = 0; i < 65535; i++) step(chance(50));
    check(!cal_done, "not done after 65535 updates");
    step(chance(50));
    check(cal_done && !cal_failed, $sformatf("done after 65536 updates (kp %0d, ki %0d)", kp, ki));
    read_reg(STATUS, data);
    check(data[2], "STATUS calibration done");
    write_reg(CTRL, ctrl(2'd0, 1'b1, 5'd14, 1'b1));
    step(1'b0);
    check(!cal_done && kp == 7'd30 && ki == 10'd40, "start clears done and restores the presets");

    // REGISTERS
    start(6'h2a, 8'h93, 7'd21, 10'd150, 2'd1, 5'd13);
    read_reg(CTRL, data);
    check(data == ctrl(2'd1, 1'b0, 5'd13, 1'b1), $sformatf("CTRL reset from straps (%h)", data));
    read_reg(BAND, data);
    check(data == 16'h732a, $sformatf("BAND reset from strap, band step 115 (%h)", data));
    read_reg(INTEG, data);
    check(data == 16'h0093, $sformatf("INTEG reset from strap (%h)", data));
    read_reg(KP, data);
    check(data == 16'd21, $sformatf("KP reset from strap (%h)", data));
    read_reg(KI, data);
    check(data == 16'd150, $sformatf("KI reset from strap (%h)", data));
    read_reg(STEP, data);
    check(data == STEP_RESET, $sformatf("STEP reset value (%h)", data));
    read_reg(LOCKCFG, data);
    check(data == LOCKCFG_RESET, $sformatf("LOCKCFG reset value (%h)", data));
    check(dut.lock_window == 8'd64 && dut.lol_run == 8'd63 && dut.gear_changes == 3'd6 &&
          dut.gear_limit == 10'd1023, "LOCKCFG reset fields");
    check(dut.kp_rate == 3'd4 && dut.ki_rate == 2'd0 && dut.gear_step == 2'd1 &&
          dut.kp_ceiling == 7'd20 && dut.ki_ratio == 2'd1, "STEP reset fields");
    release_reset;

    write_reg(STEP, 16'h5a3c);
    read_reg(STEP, data);
    check(data == 16'h5a3c, $sformatf("STEP written and read back (%h)", data));
    check(dut.kp_rate == 3'd4 && dut.ki_rate == 2'd3 && dut.gear_step == 2'd1 &&
          dut.kp_ceiling == 7'd52 && dut.ki_ratio == 2'd1, "STEP fields from 0x5a3c");
    write_reg(STEP, STEP_RESET);

    write_reg(LOCKCFG, 16'h93c5);
    read_reg(LOCKCFG, data);
    check(data == 16'h93c5, $sformatf("LOCKCFG written and read back (%h)", data));
    check(dut.lock_window == 8'h50 && dut.lol_run == 8'hf3 && dut.gear_changes == 3'd4 &&
          dut.gear_limit == 10'h27f, "LOCKCFG fields from 0x93c5");

    write_reg(KP, 16'd45);
    step(1'b0);
    read_reg(KP, data);
    check(data == 16'd45 && kp == 7'd45, $sformatf("KP write takes effect at once in track (%0d)", data));
    write_reg(KI, 16'd300);
    step(1'b0);
    read_reg(KI, data);
    check(data == 16'd300 && ki == 10'd300, $sformatf("KI write takes effect at once (%0d)", data));
    write_reg(KP, 16'd90);
    step(1'b0);
    read_reg(KP, data);
    check(data == 16'd90 && !kp_at_ceiling, $sformatf("KP write above the ceiling is kept (%0d)", data));
    write_reg(KP, 16'd20);
    step(1'b0);

    read_reg(STATUS, word_before[15:0]);
    write_reg(STATUS, 16'hffff);
    read_reg(STATUS, data);
    check(data == word_before[15:0] && data[4], $sformatf("STATUS ignores writes (%h)", data));

    // BAND and INTEG presets take effect at a start with skip set; hold keeps the word still
    write_reg(CTRL, ctrl(2'd2, 1'b0, 5'd13, 1'b1));
    write_reg(BAND, 16'h0011);
    write_reg(INTEG, 16'h00c4);
    write_reg(CTRL, ctrl(2'd2, 1'b1, 5'd13, 1'b1));
    step(1'b0);
    read_reg(BAND, data);
    check(data == 16'h0011 && band == 6'h11 && dut.band_step == 8'd0,
          $sformatf("BAND preset and band step after a start (%h)", data));
    read_reg(INTEG, data);
    check(data == 16'h00c4 && word == 20'hc4800, $sformatf("INTEG preset after a start (%h)", data));
    read_reg(CTRL, data);
    check(data == ctrl(2'd2, 1'b0, 5'd13, 1'b1), $sformatf("start reads back as 0 (%h)", data));

    // N out of range is refused whole and flagged until an accepted write
    write_reg(CTRL, ctrl(2'd0, 1'b0, 5'd11, 1'b0));
    read_reg(CTRL, data);
    check(data == ctrl(2'd2, 1'b0, 5'd13, 1'b1) && m == 4'd6 && sw,
          $sformatf("N = 11 refused, CTRL kept (%h)", data));
    read_reg(STATUS, data);
    check(data[5], "N = 11 sets the refused flag");
    write_reg(CTRL, ctrl(2'd0, 1'b0, 5'd17, 1'b0));
    read_reg(CTRL, data);
    check(data == ctrl(2'd2, 1'b0, 5'd13, 1'b1), $sformatf("N = 17 refused (%h)", data));
    write_reg(CTRL, ctrl(2'd2, 1'b0, 5'd13, 1'b1));
    read_reg(STATUS, data);
    check(!data[5], "an accepted CTRL write clears the refused flag");

    // a new N restarts; the same N does not
    count = 0;
    fork
      begin
        repeat (4) begin
          @(posedge clk);
          #0.5;
          if (dut.restart) count++;
        end
      end
      write_reg(CTRL, ctrl(2'd2, 1'b0, 5'd13, 1'b1));
    join
    check(count == 0, "writing the same N does not restart");
    count = 0;
    fork
      begin
        repeat (4) begin
          @(posedge clk);
          #0.5;
          if (dut.restart) count++;
        end
      end
      write_reg(CTRL, ctrl(2'd2, 1'b0, 5'd15, 1'b1));
    join
    check(count == 1 && m == 4'd7 && sw, "a new N is taken and restarts once");
    read_reg(CTRL, data);
    check(data == ctrl(2'd2, 1'b0, 5'd15, 1'b1), $sformatf("CTRL with N = 15 (%h)", data));

    // mode 3 acts as track
    write_reg(CTRL, ctrl(2'd3, 1'b0, 5'd15, 1'b1));
    check(!dut.calibrate && !dut.hold, "mode 3 is neither calibrate nor hold");

    // SEQUENCER IN THE CORE
    // skip: lock after the window, loss on a long run, reacquisition
    start(6'h10, 8'd100, 7'd30, 10'd40, 2'd0, 5'd14);
    release_reset;
    leave_gear;
    count = 0;
    for (int i = 0; i < 100 && !lock; i++) begin
      step(i[0]);
      count++;
    end
    check(lock && state == 4'd7, $sformatf("lock %0d edges after the gear (window 64)", count));
    // STATUS takes lock through two flops on clk, so it reads 1 at the third edge.
    read_reg(STATUS, data);
    check(!data[0] && data[11:8] == 4'd7, $sformatf("STATUS state at once, lock not yet (%h)", data));
    read_reg(STATUS, data);
    check(!data[0], $sformatf("STATUS lock not yet at the second edge (%h)", data));
    read_reg(STATUS, data);
    check(data[0] && !data[1] && data[11:8] == 4'd7, $sformatf("STATUS lock and state (%h)", data));
    count = 0;
    for (int i = 0; i < 80 && !gear; i++) begin
      step(1'b1);
      count++;
    end
    check(!lock && lol && gear, $sformatf("a run of %0d equal samples loses lock and restarts the gear", count));
    repeat (2) read_reg(STATUS, data);
    read_reg(STATUS, data);
    check(!data[0] && data[1], $sformatf("STATUS loss of lock (%h)", data));

    // skip: a start reloads BAND and INTEG and runs the gear from there
    start(6'h10, 8'd100, 7'd30, 10'd40, 2'd0, 5'd14);
    release_reset;
    leave_gear;
    write_reg(BAND, 16'h0023);
    write_reg(INTEG, 16'h0042);
    check(band == 6'h10, "BAND write leaves the band until a start");
    write_reg(CTRL, ctrl(2'd0, 1'b1, 5'd14, 1'b1));
    step(1'b0);
    check(word == 20'h42800 && band == 6'h23, $sformatf("start loads the presets (word %h, band %h)",
                                                        word, band));
    count = 0;
    for (int i = 0; i < 4; i++) begin
      step(1'b0);
      if (gear && kpen == 7'h7f) count++;
    end
    check(count > 0, "start with skip runs the gear again");

    // without skip the word is forced and PICO waits through the searches
    start(6'h10, 8'd100, 7'd30, 10'd40, 2'd0, 5'd14);
    strap_skip = 1'b0;
    repeat (2) @(posedge clk);
    #0.5;
    release_reset;
    count = 0;
    for (int i = 0; i < 100; i++) begin
      step(1'b1);
      if (word != 20'h80800 || kpen != 7'd0 || gear || !dut.force_word) begin
        if (count == 0)
          $display("edge %0d: word %h kpen %0d gear %0d force %0d", i, word, kpen, gear, dut.force_word);
        count++;
      end
    end
    check(count == 0 && kp == 7'd30 && ki == 10'd40,
          "no skip: word forced to 0x80800, kpen 0, gear off and gains frozen in the searches");
    check(state != 4'd0, $sformatf("no skip: searches under way after 100 edges (state %0d)", state));

    // a new N restarts band search
    start(6'h10, 8'd100, 7'd30, 10'd40, 2'd0, 5'd14);
    release_reset;
    leave_gear;
    write_reg(CTRL, ctrl(2'd0, 1'b0, 5'd12, 1'b0));
    step(1'b0);
    step(1'b0);
    check(state == 4'd1 && dut.force_word && m == 4'd6 && !sw,
          $sformatf("a new N without skip starts band search (state %0d)", state));

    // band step in lock: band, word and gear change at one edge
    start(6'h10, 8'd231, 7'd30, 10'd40, 2'd1, 5'd14);
    release_reset;
    leave_gear;
    count = 0;
    for (int i = 0; i < 200 && !lock; i++)
      step(i[0]);
    check(lock && band == 6'h10 && word[19:12] >= 8'd230,
          $sformatf("band step: locked at band %0d, word %0d", band, word[19:12]));
    word_before = word;
    for (int i = 0; i < 10 && band == 6'h10; i++) begin
      word_before = word;
      step(i[0]);
    end
    check(band == 6'h11 && word == word_before - 20'h73000 && gear && kpen == 7'h7f && lock,
          $sformatf("band step: band %0d, word %h from %h, gear %0d, kpen %h", band, word,
                    word_before, gear, kpen));
    count = 0;
    for (int i = 0; i < 31; i++) begin
      step(i[0]);
      if (!gear || !lock) count++;
    end
    check(count == 0, $sformatf("band step: gear kept 32 cycles with lock held (%0d edges off)",
                                count));
    for (int i = 0; i < 12 && gear; i++)
      step(i[0]);
    check(!gear && lock && band == 6'h11, "band step: gear closes after the hold");

    // a BAND write with a step of 0 turns the band step off
    start(6'h10, 8'd231, 7'd30, 10'd40, 2'd1, 5'd14);
    release_reset;
    write_reg(BAND, 16'h0010);
    leave_gear;
    for (int i = 0; i < 300; i++)
      step(i[0]);
    check(lock && band == 6'h10 && word[19:12] >= 8'd230,
          $sformatf("band step 0: band kept at %0d in lock", band));

    // skip: no count before the first lock, the lock check after it
    start(6'h10, 8'd100, 7'd30, 10'd40, 2'd0, 5'd14);
    release_reset;
    count = 0;
    if (fc_en || div_rst || dut.force_word) count++;
    leave_gear;
    for (int i = 0; i < 100 && !lock; i++) begin
      step(i[0]);
      if (fc_en || div_rst || dut.force_word) count++;
    end
    check(lock && count == 0,
          $sformatf("skip: no fc_en, div_rst or forced word up to the first lock (%0d edges)", count));
    count = 0;
    for (int i = 0; i < 200; i++) begin
      step(i[0]);
      if (fc_en) count++;
    end
    check(lock && count > 100, $sformatf("skip: lock kept with the lock check counting (%0d edges)", count));

    // a new N changes m and sw at the edge that clears lock
    for (int i = 0; i < 40 && !dut.u_seq.ftick_q[5]; i++)
      step(i[0]);
    @(negedge clk);
    bb = ~bb;
    reg_we    = 1'b1;
    reg_addr  = CTRL;
    reg_wdata = ctrl(2'd0, 1'b0, 5'd13, 1'b1);
    written   = 1'b1;
    @(posedge clk);
    #0.5;
    reg_we = 1'b0;
    check(dut.n == 5'd13 && lock && m == 4'd7 && !sw,
          $sformatf("N 14 -> 13: divider and lock kept at the write edge (m %0d, sw %0d, lock %0d)",
                    m, sw, lock));
    step(~bb);
    check(!lock && m == 4'd6 && sw,
          $sformatf("N 14 -> 13: m, sw and lock change at the next edge (m %0d, sw %0d, lock %0d)",
                    m, sw, lock));

    // WHOLE RUN
    check(model_errors == 0, $sformatf("word and DAC code follow the model at every edge (%0d mismatches)",
                                       model_errors));
    check(wrap_errors == 0, $sformatf("cosim vector fields match the core (%0d mismatches)", wrap_errors));
    check(limit_errors == 0, $sformatf("kp or ki outside its limits at %0d edges", limit_errors));

    $display("%0d passed, %0d failed", passed, failed);
    tb_report(passed, failed);
    $finish;
  end

endmodule
