// Closed-loop testbench of the SAIRO logic around the behavioural analog.
`timescale 1ns/1ps

module tb_logic;
  import logic_model::*;

  // REGISTER MAP
  localparam logic [2:0] CTRL    = 3'h0;
  localparam logic [2:0] STATUS  = 3'h1;
  localparam logic [2:0] BAND    = 3'h2;
  localparam logic [2:0] INTEG   = 3'h3;
  localparam logic [2:0] KP      = 3'h4;
  localparam logic [2:0] KI      = 3'h5;
  localparam logic [2:0] STEP    = 3'h6;
  localparam logic [2:0] LOCKCFG = 3'h7;

  localparam int CTRL_SKIP    = 8;         // CTRL: mode [1:0], start [2], N [7:3], skip [8]
  localparam int ST_LOCK      = 0;         // STATUS bits
  localparam int ST_LOL       = 1;
  localparam int ST_CAL_DONE  = 2;
  localparam int ST_CAL_FAIL  = 3;
  localparam int ST_CEILING   = 4;
  localparam int ST_N_REFUSED = 5;
  localparam int ST_REF_MISS  = 6;
  localparam int STEP_CEILING = 7;         // STEP: kp ceiling [13:7]

  function automatic logic [15:0] ctrl_word(input logic [1:0] mode, input logic [4:0] n,
                                            input logic skip, input logic start);
    return 16'({skip, n, start, mode});
  endfunction

  // One count of a 16-cycle window of the prescaler, in GHz of DCO frequency
  localparam real COUNT_GHZ = 2.0 / (16.0 * T_REF);

  // CORE AND ANALOG
  logic        clk;
  logic        rst_n = 1'b0;
  logic        bb;
  logic        divclk;
  logic [9:0]  cnt;
  logic [5:0]  strap_band = 6'd30;
  logic [7:0]  strap_integ = 8'd128;
  logic [6:0]  strap_kp = 7'd20;
  logic [9:0]  strap_ki = 10'd64;
  logic [1:0]  strap_mode = 2'd0;
  logic [4:0]  strap_n = 5'd16;
  logic        strap_skip = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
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

  logic_analog analog (
    .clk, .bb, .divclk, .cnt, .kpen, .band, .ith, .ibin, .m, .sw, .fc_en, .fc_clr, .div_rst,
    .bias_en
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

  // MONITOR
  // Rules that hold at every edge are counted here and judged once at the end.
  int  ceiling = 20;                  // STEP reset value of the kp ceiling
  bit  monitor_on = 1'b0;
  int  counting_with_sw = 0;
  int  kpen_errors = 0;
  logic [6:0] kp_last = 7'd0;
  logic       kp_loaded = 1'b0;       // a preset load (reset, start, KP write, failure) at this edge
  int  bias_off = 0;
  int  divide_errors = 0;
  int  edges = 0;
  logic [4:0] strap_n_now = 5'd16;   // N set by the straps or the last accepted write
  logic       bb_last = 1'b0;
  int         bb_run = 0;             // equal decisions up to this edge
  logic [3:0] state_last = 4'd0;

  // Taken before the edge's updates, as the load that the edge makes
  always @(posedge clk) kp_loaded = dut.u_pico.kp_reload;

  always @(posedge clk) begin
    #0.1;
    edges++;
    bb_run = (bb == bb_last) ? bb_run + 1 : 1;
    if (monitor_on) begin
      // The searches count with the prescaler dividing by two, and the lock check with the
      // divider at N.
      if (fc_en && state >= 4'd1 && state <= 4'd3 && sw) counting_with_sw++;
      if (fc_en && state >= 4'd5 && 2 * int'(m) + int'(sw) != int'(strap_n_now)) counting_with_sw++;
      // The whole bank outside the gear only once a run in lock has passed half the
      // loss-of-lock length.
      if (!gear && kpen != 7'd0 && kpen != kp && kpen != kp_last &&
          !(kpen == 7'h7f && state_last == 4'd7 && bb_run >= 32))
        kpen_errors++;
      // A preset may sit above the ceiling, but PICO never raises kp past it.
      if (!gear && int'(kp) > ceiling && kp > kp_last && !kp_loaded) kpen_errors++;
      if (!bias_en) bias_off++;
      if (lock && analog.divide != int'(strap_n_now)) divide_errors++;
    end
    kp_last = kp;
    bb_last = bb;
    state_last = state;
  end

  // LOOP RECORD
  // observe() runs the loop and leaves its figures here.
  real obs_max_err_ps;
  int  obs_unlocked;
  int  obs_lol_edges;
  int  obs_longest_run;
  real obs_lag1;
  int  obs_word_moves;
  int  obs_codes_seen;

  task automatic observe(input int cycles);
    logic        last_bb;
    logic [19:0] last_word;
    logic [7:0]  first_code;
    int          run;
    int          product;
    obs_max_err_ps = 0.0;
    obs_unlocked = 0;
    obs_lol_edges = 0;
    obs_longest_run = 0;
    obs_word_moves = 0;
    obs_codes_seen = 1;
    product = 0;
    run = 0;
    last_bb = bb;
    last_word = word;
    first_code = code;
    for (int i = 0; i < cycles; i++) begin
      @(posedge clk);
      #0.1;
      if (magnitude(analog.error_ns) * 1e3 > obs_max_err_ps) obs_max_err_ps = magnitude(analog.error_ns) * 1e3;
      if (!lock) obs_unlocked++;
      if (lol) obs_lol_edges++;
      if (bb == last_bb) begin
        run++;
        product++;
      end else begin
        run = 1;
        product--;
      end
      if (run > obs_longest_run) obs_longest_run = run;
      if (word != last_word) obs_word_moves++;
      if (code != first_code) obs_codes_seen = 2;
      last_bb = bb;
      last_word = word;
    end
    obs_lag1 = real'(product) / real'(cycles);
  endtask

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // DRIVERS
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #0.1;
  endtask

  task automatic start_core(input logic [5:0] band_value, input logic [7:0] integ,
                            input logic [6:0] kp_value, input logic [9:0] ki_value,
                            input logic [1:0] mode, input logic [4:0] n, input logic skip);
    @(negedge clk);
    monitor_on = 1'b0;
    rst_n = 1'b0;
    reg_we = 1'b0;
    strap_band = band_value;
    strap_integ = integ;
    strap_kp = kp_value;
    strap_ki = ki_value;
    strap_mode = mode;
    strap_n = n;
    strap_skip = skip;
    strap_n_now = n;
    ceiling = 20;
    analog.ref_run = 1'b1;
    analog.ring_sigma = RING_SIGMA;
    analog.det_sigma = DET_SIGMA;
    analog.p_sign = 1.0;
    analog.f_offset = 0.0;
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    monitor_on = 1'b1;
    @(posedge clk);
    #0.1;
  endtask

  task automatic write_reg(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  // Read data is registered, so it is taken after the edge that saw the address.
  task automatic read_reg(input logic [2:0] address, output logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    @(posedge clk);
    #0.1;
    data = reg_rdata;
  endtask

  task automatic wait_lock(input int limit, output int took);
    took = -1;
    for (int i = 1; i <= limit; i++) begin
      @(posedge clk);
      #0.1;
      if (lock) begin
        took = i;
        break;
      end
    end
  endtask

  task automatic wait_lol(input int limit, output int took);
    took = -1;
    for (int i = 1; i <= limit; i++) begin
      @(posedge clk);
      #0.1;
      if (lol) begin
        took = i;
        break;
      end
    end
  endtask

  // BANDS
  // Band search is judged with the integral DAC at mid-range, where the searches leave
  // the most room either side. A band one count further off than the nearest can win the
  // count, so it passes too.
  function automatic real band_ghz(input int b);
    return F_BAND0 + F_BAND * real'(b) + F_LSB * 128.0;
  endfunction

  function automatic int nearest_band(input real target);
    int best = 0;
    for (int b = 1; b < 64; b++)
      if (magnitude(band_ghz(b) - target) < magnitude(band_ghz(best) - target)) best = b;
    return best;
  endfunction

  function automatic bit band_fits(input int b, input real target);
    return magnitude(band_ghz(b) - target) <= magnitude(band_ghz(nearest_band(target)) - target) + COUNT_GHZ;
  endfunction

  // Straps that put the DCO within 1 MHz of N x 250 MHz, for starts that skip the searches
  function automatic logic [13:0] skip_codes(input int n);
    real target = 0.25 * real'(n);
    int  b = nearest_band(target);
    int  integ = int'((target - F_BAND0 - F_BAND * real'(b)) / F_LSB);
    return {6'(b), 8'(integ)};
  endfunction

  // CASES
  task automatic band_search(input int n);
    int          took;
    real         target;
    logic [15:0] data;
    target = 0.25 * real'(n);
    start_core(6'd0, 8'd128, 7'd20, 10'd64, 2'd0, 5'(n), 1'b0);
    wait_lock(1500, took);
    $display("N = %0d: lock from reset in %0d cycles at band %0d, nearest %0d", n, took, band,
             nearest_band(target));
    check(took > 0 && took <= 750, $sformatf("N = %0d: lock from reset in %0d cycles (at most 750)", n, took));
    check(band_fits(int'(band), target),
          $sformatf("N = %0d: band %0d found, nearest %0d", n, band, nearest_band(target)));
    check(analog.divide == n, $sformatf("N = %0d: divider at %0d", n, analog.divide));
    check(!div_rst, $sformatf("N = %0d: divider out of reset in lock", n));
    observe(300);
    check(obs_unlocked == 0 && obs_max_err_ps < 30.0,
          $sformatf("N = %0d: lock held for 300 cycles, edge error within %.1f ps", n, obs_max_err_ps));
    check(magnitude(analog.f_center_ghz - target) < 0.003,
          $sformatf("N = %0d: DCO at %.4f GHz", n, analog.f_center_ghz));
    read_reg(BAND, data);
    check(data[5:0] == band, $sformatf("N = %0d: BAND reads the band found (%0d)", n, data[5:0]));
  endtask

  task automatic skip_start;
    int          took;
    logic [13:0] codes;
    int          resets;
    codes = skip_codes(16);
    start_core(codes[13:8], codes[7:0], 7'd20, 10'd64, 2'd0, 5'd16, 1'b1);
    resets = div_rst ? 1 : 0;
    took = -1;
    for (int i = 1; i <= 600; i++) begin
      @(posedge clk);
      #0.1;
      if (div_rst) resets++;
      if (lock && took < 0) took = i;
    end
    check(took > 0, $sformatf("skip: lock from the strap codes (%0d cycles)", took));
    check(band == codes[13:8], "skip: band stays at the strap");
    check(resets == 0, $sformatf("skip: divider reset never asserted (%0d edges)", resets));
  endtask

  task automatic frequency_jump(input real jump_ghz, input bit new_band);
    int  took;
    int  band_before;
    band_before = int'(band);
    analog.f_offset = analog.f_offset + jump_ghz;
    wait_lol(300, took);
    check(took > 0, $sformatf("jump %.0f MHz: loss of lock flagged (%0d cycles)", jump_ghz * 1e3, took));
    check(!lock, $sformatf("jump %.0f MHz: lock cleared", jump_ghz * 1e3));
    took = -1;
    if (!lock) wait_lock(1500, took);
    check(took > 0, $sformatf("jump %.0f MHz: lock regained after it was cleared (%0d cycles)",
                              jump_ghz * 1e3, took));
    observe(200);
    $display("jump %.0f MHz: lock back in %0d cycles, band %0d to %0d, edge error within %.1f ps",
             jump_ghz * 1e3, took, band_before, band, obs_max_err_ps);
    check(obs_unlocked == 0 && obs_max_err_ps < 30.0,
          $sformatf("jump %.0f MHz: lock held after reacquisition (%.1f ps)", jump_ghz * 1e3, obs_max_err_ps));
    // A jump too large for the gear sends the sequencer back to band search, which must land
    // on the nearest band for the moved DCO. That band may be the old one.
    if (new_band)
      check(band_fits(int'(band), 4.0 - analog.f_offset),
            $sformatf("jump %.0f MHz: band %0d after the search (from %0d), nearest %0d", jump_ghz * 1e3,
                      band, band_before, nearest_band(4.0 - analog.f_offset)));
    else
      check(int'(band) == band_before,
            $sformatf("jump %.0f MHz: band kept at %0d (%0d)", jump_ghz * 1e3, band_before, band));
  endtask

  // A frequency step beyond kp's reach but well inside the whole P bank, with ki too low to
  // remove it within the loss-of-lock run. Track mode keeps the gains at their straps.
  task automatic long_run_case;
    int          took;
    int          boosted;
    logic [13:0] codes;
    codes = skip_codes(16);
    start_core(codes[13:8], codes[7:0], 7'd20, 10'd64, 2'd1, 5'd16, 1'b1);
    wait_lock(600, took);
    check(took > 0, "long run: locked at kp 20, ki 64");
    cycles(500);
    analog.f_offset = 0.0008;
    boosted = 0;
    fork
      observe(2000);
      for (int i = 0; i < 2000; i++) begin
        @(posedge clk);
        #0.1;
        if (kpen == 7'h7f && !gear) boosted++;
      end
    join
    $display("long run: 0.8 MHz step at kp 20, ki 64: longest run %0d, %0d edges with the whole bank, edge error within %.1f ps",
             obs_longest_run, boosted, obs_max_err_ps);
    check(obs_unlocked == 0 && obs_lol_edges == 0,
          $sformatf("long run: lock held through 0.8 MHz (%0d edges unlocked)", obs_unlocked));
    check(boosted > 0 && obs_longest_run < 64,
          $sformatf("long run: whole bank on %0d edges, longest run %0d", boosted, obs_longest_run));
    check(obs_max_err_ps < 30.0, $sformatf("long run: edge error within %.1f ps", obs_max_err_ps));
    analog.f_offset = 0.0038;
    wait_lol(300, took);
    check(took > 0, $sformatf("long run: 3 MHz more, beyond the whole bank, flags loss of lock (%0d cycles)", took));
  endtask

  task automatic hold_case;
    int          took;
    logic [19:0] frozen;
    logic [5:0]  band_before;
    int          restarts;
    int          kpen_on;
    start_core(6'd0, 8'd128, 7'd20, 10'd64, 2'd0, 5'd16, 1'b0);
    wait_lock(1500, took);
    check(took > 0, "hold: locked before hold");
    write_reg(CTRL, ctrl_word(2'd2, 5'd16, 1'b0, 1'b0));
    cycles(2);
    frozen = word;
    band_before = band;
    analog.f_offset = 0.001;
    restarts = 0;
    kpen_on = 0;
    fork
      observe(400);
      for (int i = 0; i < 400; i++) begin
        @(posedge clk);
        #0.1;
        if (gear || div_rst || fc_en) restarts++;
        if (kpen != 7'd0) kpen_on++;
      end
    join
    check(word == frozen && obs_word_moves == 0, "hold: integral word frozen");
    check(obs_codes_seen > 1 || frozen[11:0] == 12'd0, "hold: modulator keeps running on the frozen word");
    check(kpen_on == 0, $sformatf("hold: P bank parked (%0d edges with kpen set)", kpen_on));
    check(obs_longest_run > 32, $sformatf("hold: bb constant for %0d cycles", obs_longest_run));
    check(obs_lol_edges > 0 && lol, "hold: loss of lock flagged");
    check(restarts == 0 && band == band_before, $sformatf("hold: no reacquisition (%0d edges)", restarts));
    write_reg(CTRL, ctrl_word(2'd0, 5'd16, 1'b0, 1'b0));
    wait_lock(1500, took);
    check(took > 0, $sformatf("hold: leaving hold reacquires (%0d cycles)", took));
    observe(200);
    check(obs_unlocked == 0 && obs_max_err_ps < 30.0,
          $sformatf("hold: lock held after leaving hold (%.1f ps)", obs_max_err_ps));
  endtask

  task automatic track_case;
    int          took;
    logic [13:0] codes;
    codes = skip_codes(16);
    start_core(codes[13:8], codes[7:0], 7'd60, 10'd200, 2'd1, 5'd16, 1'b1);
    wait_lock(600, took);
    check(took > 0, "track: locked");
    cycles(20000);
    check(kp == 7'd60 && ki == 10'd200, $sformatf("track: gains frozen at 60 and 200 (%0d, %0d)", kp, ki));
    check(kpen == 7'd60, "track: P bank at kp");
    write_reg(CTRL, ctrl_word(2'd0, 5'd16, 1'b1, 1'b0));
    cycles(20000);
    check(kp < 7'd40, $sformatf("track: kp moves once calibrate is set (%0d)", kp));
  endtask

  // A start at kp = 1 cannot hold lock against the ring noise, so lock is judged once
  // PICO has run.
  task automatic pico_case(input logic [6:0] start_kp);
    int          took;
    logic [13:0] codes;
    logic [15:0] data;
    codes = skip_codes(16);
    start_core(codes[13:8], codes[7:0], start_kp, 10'd64, 2'd0, 5'd16, 1'b1);

    // The lag-1 zero of this analog lies above the reset ceiling, so the ceiling is lifted
    // to let PICO reach it. The stop at a ceiling has its own case.
    read_reg(STEP, data);
    write_reg(STEP, data | (16'h7f << STEP_CEILING));
    ceiling = 127;
    cycles(30000);
    check(kp >= 7'd8 && kp <= 7'd40, $sformatf("PICO from kp %0d: kp settles at %0d", start_kp, kp));
    observe(8192);
    $display("PICO from kp %0d: kp %0d, ki %0d, lag-1 of bb %.3f", start_kp, kp, ki, obs_lag1);
    check(magnitude(obs_lag1) < 0.1, $sformatf("PICO from kp %0d: lag-1 of bb %.3f", start_kp, obs_lag1));
    check(obs_unlocked == 0, $sformatf("PICO from kp %0d: locked at the converged gains", start_kp));
    check(!cal_failed, $sformatf("PICO from kp %0d: calibration not failed", start_kp));
  endtask

  task automatic ceiling_case;
    int          took;
    logic [13:0] codes;
    logic [15:0] data;
    codes = skip_codes(16);
    start_core(codes[13:8], codes[7:0], 7'd4, 10'd64, 2'd0, 5'd16, 1'b1);
    read_reg(STEP, data);
    write_reg(STEP, (data & ~(16'h7f << STEP_CEILING)) | (16'd10 << STEP_CEILING));
    ceiling = 10;
    wait_lock(600, took);
    cycles(20000);
    check(kp == 7'd10 && kp_at_ceiling, $sformatf("ceiling 10: kp stops at it (%0d)", kp));
    read_reg(STATUS, data);
    check(data[ST_CEILING] && !data[ST_CAL_FAIL], "ceiling 10: STATUS shows the ceiling, no failure");
    check(!cal_failed, "ceiling 10: a stop at the ceiling is converged");
  endtask

  task automatic no_noise_case;
    int          took;
    logic [13:0] codes;
    logic [15:0] data;
    codes = skip_codes(16);
    start_core(codes[13:8], codes[7:0], 7'd24, 10'd80, 2'd0, 5'd16, 1'b1);
    analog.ring_sigma = 0.0;
    analog.det_sigma = 0.0;
    wait_lock(600, took);
    took = -1;
    for (int i = 1; i <= 40000; i++) begin
      @(posedge clk);
      #0.1;
      if (cal_failed) begin
        took = i;
        break;
      end
    end
    check(took > 0, $sformatf("no noise: calibration flagged failed (%0d cycles)", took));
    cycles(2);
    check(kp == 7'd24 && ki == 10'd80, $sformatf("no noise: default gains kept (%0d, %0d)", kp, ki));
    read_reg(STATUS, data);
    check(data[ST_CAL_FAIL], "no noise: STATUS shows the failure");
    observe(200);
    check(obs_unlocked == 0, "no noise: lock held with the default gains");
  endtask

  // With the P path of the wrong sign the loop cannot settle, so the logic must either fail
  // calibration or withhold lock.
  task automatic wrong_sign_case;
    logic [13:0] codes;
    codes = skip_codes(16);
    start_core(codes[13:8], codes[7:0], 7'd20, 10'd200, 2'd0, 5'd16, 1'b1);
    analog.p_sign = -1.0;
    cycles(60000);
    observe(2000);
    $display("wrong P sign: kp %0d, ki %0d, failed %0d, DCO %.4f GHz, edge error up to %.1f ps, %0d of 2000 edges unlocked",
             kp, ki, cal_failed, analog.f_center_ghz, obs_max_err_ps, obs_unlocked);
    check(cal_failed || obs_unlocked == 2000,
          $sformatf("wrong P sign: calibration failed or lock withheld (%0d of 2000 edges locked)",
                    2000 - obs_unlocked));
    if (cal_failed)
      check(kp == 7'd20 && ki == 10'd200, $sformatf("wrong P sign: default gains kept (%0d, %0d)", kp, ki));
  endtask

  task automatic register_case;
    logic [15:0] data;
    logic [15:0] step_reset;
    logic [13:0] codes;
    codes = skip_codes(15);

    // reset values from the straps, in hold so that the word stays at its preset
    start_core(codes[13:8], codes[7:0], 7'd33, 10'd250, 2'd2, 5'd15, 1'b1);
    read_reg(CTRL, data);
    check(data[1:0] == 2'd2 && data[7:3] == 5'd15 && data[CTRL_SKIP],
          $sformatf("CTRL resets to the straps (%h)", data));
    read_reg(BAND, data);
    check(data[5:0] == codes[13:8], $sformatf("BAND resets to the strap (%0d)", data[5:0]));
    read_reg(INTEG, data);
    check(data[7:0] == codes[7:0], $sformatf("INTEG resets to the strap (%0d)", data[7:0]));
    read_reg(KP, data);
    check(data[6:0] == 7'd33, $sformatf("KP resets to the strap (%0d)", data[6:0]));
    read_reg(KI, data);
    check(data[9:0] == 10'd250, $sformatf("KI resets to the strap (%0d)", data[9:0]));
    read_reg(STEP, step_reset);
    check(step_reset[STEP_CEILING+:7] == 7'd20, $sformatf("STEP resets with the kp ceiling at 20 (%h)", step_reset));
    write_reg(CTRL, ctrl_word(2'd1, 5'd15, 1'b1, 1'b0));

    // each writable field both ways
    for (int k = 0; k < 2; k++) begin
      logic [15:0] pattern;
      pattern = (k == 1) ? 16'h5a5a : 16'ha5a5;
      write_reg(LOCKCFG, pattern);
      read_reg(LOCKCFG, data);
      check(data == pattern, $sformatf("LOCKCFG written and read (%h, %h)", pattern, data));
      pattern = (k == 1) ? 16'h4b26 : 16'h34d9;
      write_reg(STEP, pattern);
      read_reg(STEP, data);
      check(data == pattern, $sformatf("STEP written and read (%h, %h)", pattern, data));
    end
    write_reg(STEP, step_reset);

    write_reg(KP, 16'd45);
    cycles(2);
    read_reg(KP, data);
    check(data[6:0] == 7'd45 && kp == 7'd45, $sformatf("KP written and read (%0d)", data[6:0]));
    write_reg(KI, 16'd300);
    cycles(2);
    read_reg(KI, data);
    check(data[9:0] == 10'd300 && ki == 10'd300, $sformatf("KI written and read (%0d)", data[9:0]));

    // BAND and INTEG read the codes in use, so they are started with skip in hold, which
    // freezes the word.
    write_reg(BAND, 16'(codes[13:8] + 6'd1));
    write_reg(INTEG, 16'd40);
    write_reg(CTRL, ctrl_word(2'd2, 5'd15, 1'b1, 1'b1));
    cycles(2);
    read_reg(BAND, data);
    check(data[5:0] == codes[13:8] + 6'd1, $sformatf("BAND written, started and read (%0d)", data[5:0]));
    read_reg(INTEG, data);
    check(data[7:0] == 8'd40, $sformatf("INTEG written, started and read (%0d)", data[7:0]));

    write_reg(CTRL, ctrl_word(2'd2, 5'd15, 1'b1, 1'b0));
    read_reg(CTRL, data);
    check(data[1:0] == 2'd2 && data[7:3] == 5'd15 && data[CTRL_SKIP], $sformatf("CTRL mode hold read (%h)", data));
    write_reg(CTRL, ctrl_word(2'd1, 5'd15, 1'b0, 1'b0));
    read_reg(CTRL, data);
    check(data[1:0] == 2'd1 && !data[CTRL_SKIP], $sformatf("CTRL skip cleared read (%h)", data));

    // STATUS is read-only and follows the flags
    read_reg(STATUS, data);
    write_reg(STATUS, ~data);
    read_reg(STATUS, data);
    check(data[ST_LOCK] == lock && data[ST_LOL] == lol && data[ST_CAL_DONE] == cal_done &&
          data[ST_CAL_FAIL] == cal_failed && data[ST_CEILING] == kp_at_ceiling &&
          data[ST_REF_MISS] == ref_missing,
          $sformatf("STATUS follows the flags after a write (%h)", data));
  endtask

  task automatic n_range_case;
    int          took;
    logic [15:0] data;
    logic [3:0]  m_before;
    logic        sw_before;
    int          lost;
    int          values [4] = '{11, 17, 0, 31};
    start_core(6'd0, 8'd128, 7'd20, 10'd64, 2'd0, 5'd14, 1'b0);
    wait_lock(1500, took);
    check(took > 0, "N range: locked at N = 14");
    foreach (values[i]) begin
      m_before = m;
      sw_before = sw;
      write_reg(CTRL, ctrl_word(2'd0, 5'(values[i]), 1'b0, 1'b0));
      lost = 0;
      for (int k = 0; k < 50; k++) begin
        @(posedge clk);
        #0.1;
        if (!lock) lost++;
      end
      read_reg(CTRL, data);
      check(data[7:3] == 5'd14 && m == m_before && sw == sw_before,
            $sformatf("N = %0d refused (N reads %0d)", values[i], data[7:3]));
      read_reg(STATUS, data);
      check(data[ST_N_REFUSED], $sformatf("N = %0d flagged", values[i]));
      check(lost == 0, $sformatf("N = %0d: lock kept", values[i]));
    end
    write_reg(CTRL, ctrl_word(2'd0, 5'd14, 1'b0, 1'b0));
    read_reg(STATUS, data);
    check(!data[ST_N_REFUSED], "a legal write clears the refusal");

    // A new N restarts band search and locks at it.
    write_reg(CTRL, ctrl_word(2'd0, 5'd13, 1'b0, 1'b0));
    for (int k = 0; k < 20 && lock; k++) cycles(1);
    strap_n_now = 5'd13;
    wait_lock(1500, took);
    check(took > 0 && band_fits(int'(band), 3.25), $sformatf("N 14 -> 13: lock in %0d cycles at band %0d", took, band));
  endtask

  task automatic reference_case;
    int took;
    int late;
    start_core(6'd0, 8'd128, 7'd20, 10'd64, 2'd0, 5'd16, 1'b0);
    wait_lock(1500, took);
    check(took > 0, "reference: locked before the stop");
    @(negedge clk);
    analog.ref_run = 1'b0;
    #(T_REF * 100);
    check(ref_missing, "reference stopped: missing reference flagged");
    check(!lock, "reference stopped: lock cleared");
    analog.ref_run = 1'b1;
    wait_lock(1500, took);
    check(took > 0, $sformatf("reference back: lock regained (%0d cycles)", took));
    check(!ref_missing, "reference back: missing reference cleared");
  endtask

  // The whole sequence takes about 0.8 ms of simulated time.
  initial begin
    #(T_REF * 500000);
    $display("FAIL simulated time limit reached");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

  // SEQUENCE
  initial begin
    int took;

    for (int n = 12; n <= 16; n++)
      band_search(n);
    skip_start;

    // loss of lock and reacquisition at N = 16, each large jump from a fresh lock
    start_core(6'd0, 8'd128, 7'd20, 10'd64, 2'd0, 5'd16, 1'b0);
    wait_lock(1500, took);
    check(took > 0, "jump: locked before the jumps");
    frequency_jump(0.012, 1'b0);
    frequency_jump(-0.012, 1'b0);
    start_core(6'd0, 8'd128, 7'd20, 10'd64, 2'd0, 5'd16, 1'b0);
    wait_lock(1500, took);
    frequency_jump(-0.04, 1'b1);
    start_core(6'd0, 8'd128, 7'd20, 10'd64, 2'd0, 5'd16, 1'b0);
    wait_lock(1500, took);
    frequency_jump(-0.08, 1'b1);

    long_run_case;
    hold_case;
    track_case;
    pico_case(7'd1);
    pico_case(7'd64);
    ceiling_case;
    no_noise_case;
    wrong_sign_case;
    register_case;
    n_range_case;
    reference_case;

    // rules at every edge
    check(counting_with_sw == 0, $sformatf("sw low while a search counts, divider at N while the lock check counts (%0d edges)", counting_with_sw));
    check(kpen_errors == 0, $sformatf("kpen is 0, 0x7f in the gear or kp within the ceiling (%0d edges)", kpen_errors));
    check(bias_off == 0, $sformatf("bias on after reset (%0d edges off)", bias_off));
    check(divide_errors == 0, $sformatf("divider at the set N in lock (%0d edges)", divide_errors));
    check(analog.bad_codes == 0, $sformatf("DAC thermometer well formed (%0d edges)", analog.bad_codes));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
