// Self-checking testbench of the start-up sequencer against a behavioural DCO and counter.
`timescale 1ns/1ps
module tb_sairo_seq;

`ifdef VERILATOR
  import "DPI-C" function void tb_report(input int passed, input int failed);
`endif

  // STATE CODES
  localparam logic [3:0] SETTLE  = 4'd0;
  localparam logic [3:0] BAND    = 4'd1;
  localparam logic [3:0] NEAREST = 4'd2;
  localparam logic [3:0] INTEG   = 4'd3;
  localparam logic [3:0] DIVRST  = 4'd4;
  localparam logic [3:0] ACQUIRE = 4'd5;
  localparam logic [3:0] VERIFY  = 4'd6;
  localparam logic [3:0] LOCKED  = 4'd7;
  localparam logic [3:0] HELD    = 4'd8;

  // CLOCKS
  // The reference stops low when clk_run falls. divclk runs a little faster than the
  // reference and asynchronous to it, and stops while div_rst is high.
  logic clk = 1'b0;
  logic divclk;
  bit   clk_run = 1'b1;
  bit   divclk_run = 1'b1;
  bit   divclk_fast = 1'b0;   // 455 MHz in place of 256 MHz

  always #2 if (clk_run || clk) clk = ~clk;

  logic div_rst;

  logic divclk_free = 1'b0;
  logic divclk_edge = 1'b0;
  bit   divclk_locked = 1'b0;   // divclk rising 1 ps before or after each reference edge

  always begin
    if (divclk_fast)
      #1.1;
    else
      #1.95;
    if (div_rst === 1'b1 || !divclk_run)
      divclk_free = 1'b0;
    else
      divclk_free = ~divclk_free;
  end

  assign divclk = divclk_locked ? divclk_edge : divclk_free;

  // STIMULUS
  logic       rst_n = 1'b0;
  logic       bb = 1'b0;
  logic [9:0] cnt = 10'd0;
  logic       skip = 1'b0;
  logic [4:0] n = 5'd16;
  logic       restart = 1'b0;
  logic       hold = 1'b0;
  logic [5:0] band_preset = 6'd5;
  logic [7:0] lock_window = 8'd64;
  logic [7:0] lol_run = 8'd8;
  logic       gear;
  logic [7:0] word_int = 8'd128;
  logic       shift_enable = 1'b0;

  // DEVICE
  logic [5:0] band;
  logic [3:0] m;
  logic       sw;
  logic       fc_en;
  logic       fc_clr;
  logic       bias_en;
  logic       force_word;
  logic [7:0] force_int;
  logic       acquire;
  logic       shift_up;
  logic       shift_down;
  logic       shifting;
  logic       long_run;
  logic       lock;
  logic       lol;
  logic       ref_missing;
  logic [3:0] state;

  sairo_seq dut (
    .clk, .rst_n, .bb, .divclk, .cnt, .skip, .n, .restart, .hold, .band_preset, .lock_window,
    .lol_run, .gear, .word_int, .shift_enable, .band, .m, .sw, .fc_en, .fc_clr, .div_rst,
    .bias_en, .force_word, .force_int, .acquire, .shift_up, .shift_down, .shifting, .long_run, .lock, .lol,
    .ref_missing, .state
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

  // RANDOM NUMBERS
  // A local generator, so that every simulator draws the same sequence.
  int unsigned seed = 32'd12345;

  function automatic real random_unit();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return (seed >> 8) / 16777216.0;
  endfunction

  // BEHAVIOURAL DCO
  // Frequency in MHz from the band and the integral code. While the word is forced the
  // modulator dithers between force_int and force_int + 1, so the code is force_int + 0.5.
  localparam real BAND_STEP = 52.0;
  localparam real CODE_LSB = 0.5;

  real f_base = 2200.0;

  function automatic real dco_mhz(input int band_code, input real code);
    return f_base + band_code * BAND_STEP + code * CODE_LSB;
  endfunction

  // After the hand-over the loop is taken to be in lock, lock_offset away from N x 250 MHz.
  real lock_offset = 0.0;

  function automatic real dco_now();
    if (force_word)
      return dco_mhz({26'd0, band}, force_int + 0.5);
    else
      return 250.0 * n + lock_offset;
  endfunction

  // Prescaler cycles a reference cycle: M of them every 2M + sw DCO cycles
  function automatic real prescaler_now();
    return dco_now() * 0.004 * m / (2.0 * m + sw);
  endfunction

  // divclk locked to the reference, its rising edge drawn 1 ps either side of each edge
  always @(posedge clk) begin
    if (divclk_locked) begin
      if (random_unit() < 0.5) begin
        divclk_edge <= #3.999 1'b1;
        divclk_edge <= #5.999 1'b0;
      end else begin
        divclk_edge <= #4.001 1'b1;
        divclk_edge <= #6.001 1'b0;
      end
    end
  end

  // RIPPLE COUNTER
  // Counts prescaler edges from a phase drawn at each clear. A count left standing
  // for more than two cycles after its window is garbled, as the real counter loses its
  // charge; a sequencer that reads late then picks the wrong codes.
  real count_phase = -1.0;   // below 0: a new random phase for each window
  real count_acc = 0.0;
  bit  count_valid = 1'b0;
  int  count_idle = 0;
  int  count_whole;

  always @(posedge clk) begin
    if (fc_clr) begin
      count_acc   = (count_phase < 0.0) ? random_unit() : count_phase;
      count_valid = 1'b0;
      count_idle  = 0;
      cnt <= 10'd0;
    end else if (fc_en) begin
      count_acc   = count_acc + prescaler_now();
      count_valid = 1'b1;
      count_idle  = 0;
      count_whole = $rtoi(count_acc);
      cnt <= count_whole[9:0];
    end else if (count_valid) begin
      count_idle++;
      if (count_idle > 2)
        cnt <= cnt ^ 10'h2aa;
    end
  end

  // GEAR
  // The loop filter's gear, restarted one cycle after each acquire pulse.
  int gear_length = 20;
  int gear_left;

  always @(posedge clk) begin
    if (!rst_n || acquire)
      gear_left <= gear_length;
    else if (gear_left != 0)
      gear_left <= gear_left - 1;
  end

  assign gear = (gear_left != 0);

  // BANG-BANG SAMPLES
  // Alternating by default. run_request asks for a run of exactly that many equal samples
  // with the opposite value of the last one, and constant_bb holds bb where it is.
  int run_request = 0;
  int run_left = 0;
  bit constant_bb = 1'b0;

  always @(negedge clk) begin
    if (constant_bb) begin
      bb = bb;
    end else if (run_left != 0) begin
      run_left--;
    end else if (run_request != 0) begin
      bb = ~bb;
      run_left = run_request - 1;
      run_request = 0;
    end else begin
      bb = ~bb;
    end
  end

  // MONITORS
  // Sampled at the falling edge, in the middle of each reference cycle.
  bit   monitor_on = 1'b0;       // reset has run long enough for every output to be known
  bit   skip_mode = 1'b0;
  int   x_errors = 0;
  int   skip_errors = 0;
  int   window_errors = 0;
  int   settle_errors = 0;
  int   read_errors = 0;
  int   count_errors = 0;
  int   divrst_errors = 0;
  int   pulse_errors = 0;
  int   lock_missing_errors = 0;
  int   windows = 0;
  int   windows_cut = 0;
  int   checks = 0;                 // lock-check windows run to their end
  int   checks_cut = 0;
  bit   skip_armed = 1'b0;          // lock seen since the last start in skip mode
  bit   window_check = 1'b0;        // the window running is a lock check
  int   acquire_count = 0;
  int   divrst_count = 0;
  int   integ_below = 0;
  int   integ_above = 0;
  int   band_age = 0;
  int   window_length = 0;
  int   divrst_length = 0;
  bit   read_due = 1'b0;
  bit   last_fc_en = 1'b0;
  bit   last_acquire = 1'b0;
  logic [5:0] last_band = 6'd0;
  logic [7:0] last_force_int = 8'd0;

  always @(negedge clk) begin
    if (monitor_on) begin
      if ($isunknown({band, m, sw, fc_en, fc_clr, div_rst, bias_en, force_word, force_int,
                      acquire, lock, lol, ref_missing, state}))
        x_errors++;

      // In skip mode nothing is forced, and the lock check waits for the first lock.
      if (skip_mode && rst_n && (div_rst || force_word || (fc_en && !skip_armed)))
        skip_errors++;
      if (lock)
        skip_armed = 1'b1;

      // count windows: settle, length, clear, codes and read
      if (band != last_band || force_int != last_force_int)
        band_age = 0;
      else
        band_age++;

      if (fc_en) begin
        if (!last_fc_en) begin
          if (band_age < 4)
            settle_errors++;
          window_check = !force_word;
        end
        // A search counts with the word forced and the prescaler dividing by two, and the
        // lock check after the hand-over with the divider at N.
        if (div_rst || fc_clr || force_word == window_check)
          count_errors++;
        // The testbench sets a new N with the reset, while the last check is still open.
        if (rst_n && (window_check ? (sw !== n[0] || m !== n[4:1] || state < ACQUIRE ||
                                      state > LOCKED)
                                   : sw))
          count_errors++;
        window_length++;
      end else if (last_fc_en && window_check) begin
        // A lock check starts afresh at a change of state, cut short.
        if (fc_clr)
          checks_cut++;
        else if (window_length != 32)
          window_errors++;
        else
          checks++;
        window_length = 0;
        read_due = 1'b1;
      end else if (last_fc_en) begin
        windows++;
        // A window cut short by a restart ends with the counter already cleared.
        if (fc_clr)
          windows_cut++;
        else if (window_length != ((state == INTEG) ? 32 : 16))
          window_errors++;
        if (state == INTEG && cnt < 10'd256)
          integ_below++;
        if (state == INTEG && cnt > 10'd256)
          integ_above++;
        window_length = 0;
        read_due = 1'b1;
      end else if (read_due) begin
        if (!fc_clr)
          read_errors++;
        read_due = 1'b0;
      end

      // divider reset: two cycles, released with the acquire pulse
      if (div_rst) begin
        divrst_length++;
        if (sw !== n[0] || !force_word || fc_en)
          divrst_errors++;
      end else if (divrst_length != 0) begin
        divrst_count++;
        if (divrst_length != 2 || !acquire || force_word)
          divrst_errors++;
        divrst_length = 0;
      end

      if (acquire && last_acquire)
        pulse_errors++;
      if (acquire)
        acquire_count++;

      if (lock && ref_missing)
        lock_missing_errors++;
    end
    last_fc_en = fc_en;
    last_acquire = acquire;
    last_band = band;
    last_force_int = force_int;
  end

  // lock against ref_missing while the reference is stopped
  always @(posedge divclk) begin
    #0.1;
    if (monitor_on && lock && ref_missing)
      lock_missing_errors++;
  end

  // div_rst may change only at a reference edge
  realtime last_clk_edge = 0.0;
  int divrst_edge_errors = 0;

  always @(posedge clk) last_clk_edge = $realtime;

  // reference edges since the last reset release
  int edge_count = 0;

  always @(posedge clk) edge_count++;

  always @(div_rst) begin
    if (monitor_on && $realtime != last_clk_edge)
      divrst_edge_errors++;
  end

  // DRIVERS
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #0.5;
  endtask

  // Reset for eight cycles with both clocks running, released at a falling edge.
  task automatic do_reset(input bit skip_value, input logic [4:0] n_value,
                          input logic [5:0] preset);
    @(negedge clk);
    rst_n = 1'b0;
    skip = skip_value;
    skip_mode = skip_value;
    skip_armed = 1'b0;
    n = n_value;
    band_preset = preset;
    hold = 1'b0;
    restart = 1'b0;
    word_int = 8'd128;
    constant_bb = 1'b0;
    repeat (6) @(negedge clk);
    monitor_on = 1'b1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    edge_count = 0;
  endtask

  task automatic pulse_restart;
    @(negedge clk);
    skip_armed = 1'b0;
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
  endtask

  // Edges from now until acquire is high after an edge; limit gives up.
  task automatic edges_to_acquire(output int count, input int limit);
    count = 0;
    do begin
      @(posedge clk);
      #0.5;
      count++;
    end while (!acquire && count < limit);
  endtask

  // Edges from the falling edge after the gear ends until lock is high after an edge.
  // The gear must be running or about to start.
  task automatic edges_to_lock(output int count, input int limit);
    while (!gear) @(negedge clk);
    while (gear) @(negedge clk);
    count = 0;
    do begin
      @(posedge clk);
      #0.5;
      count++;
    end while (!lock && count < limit);
  endtask

  // Asks for a run of equal samples and waits until it has been sampled.
  task automatic bb_run(input int length);
    @(posedge clk);
    run_request = length;
    repeat (length + 1) @(posedge clk);
    #0.5;
  endtask

  // Acquire pulses over the next falling edges
  task automatic count_acquires(output int pulses, input int span);
    pulses = 0;
    repeat (span) begin
      @(negedge clk);
      if (acquire)
        pulses++;
    end
  endtask

  // Stops the reference for 100 ns, then counts acquire pulses over eight cycles and
  // whether lock read 1 at any falling edge or divclk edge before the first pulse.
  bit watch_lock = 1'b0;
  int lock_glitches = 0;

  always @(posedge divclk) if (watch_lock && lock) lock_glitches++;
  always @(negedge clk) begin
    if (acquire) watch_lock = 1'b0;
    if (watch_lock && lock) lock_glitches++;
  end

  task automatic stop_reference(output int pulses, output bit missing_seen,
                                output bit lock_seen);
    @(negedge clk);
    clk_run = 1'b0;
    #100;
    missing_seen = ref_missing;
    lock_seen = lock;
    lock_glitches = 0;
    watch_lock = 1'b1;
    clk_run = 1'b1;
    count_acquires(pulses, 8);
    watch_lock = 1'b0;
  endtask

  // Sets the DCO so that the target N x 250 MHz sits at the given band and integral code.
  task automatic place_target(input int n_value, input int band_code, input real code);
    f_base = 250.0 * n_value - band_code * BAND_STEP - (code + 0.5) * CODE_LSB;
  endtask

  // BAND AND INTEGRAL SEARCH
  // The target sits 0 to 7 MHz above the band's mid-scale frequency, so with any count
  // phase the band's own count is 8N or 8N - 1 and its upper neighbour reads above 8N.
  task automatic search_case(input int n_value, input int band_code, input int code,
                             input real phase, input bit check_budget);
    int edges;
    real error;
    string label;
    label = $sformatf("N = %0d, band %0d", n_value, band_code);
    place_target(n_value, band_code, code);
    count_phase = phase;
    integ_below = 0;
    integ_above = 0;
    do_reset(1'b0, n_value[4:0], 6'd5);
    edges_to_acquire(edges, 2000);
    check(acquire, {label, ": acquire after the searches"});
    check(band == band_code[5:0], $sformatf("%s: nearest band, got %0d", label, band));
    error = dco_mhz(band_code, force_int + 0.5) - 250.0 * n_value;
    check(force_int[3:0] == 4'h8 && error < 20.0 && error > -20.0,
          $sformatf("%s: integral search 0x%h, %0.1f MHz from target", label, force_int,
                    error));
    check(!force_word && !div_rst && !fc_en && fc_clr && sw == n[0] && m == n[4:1],
          {label, ": word released, counter cleared, divider running"});
    if (check_budget) begin
      check(edges == 329, $sformatf("%s: acquire at edge %0d after reset, expected 329",
                                    label, edges));
      check(integ_below != 0 && integ_above != 0,
            $sformatf("%s: integral counts either side of 256 (%0d below, %0d above)",
                      label, integ_below, integ_above));
      edges_to_lock(edges, 400);
      check(lock && edge_count == 329 + 2 + gear_length + 64,
            $sformatf("%s: lock at edge %0d after reset with a %0d-cycle gear", label,
                      edge_count, gear_length));
    end
  endtask

  // BAND STEP IN LOCK
  // The testbench plays the loop filter, moving word_int by a band step at the edge that
  // moves the band.
  int shift_pulses = 0;
  int shift_errors = 0;
  int unlocked = 0;

  always @(negedge clk) begin
    if (monitor_on && (shift_up || shift_down)) begin
      shift_pulses++;
      if (!acquire || (shift_up && shift_down) || !shifting)
        shift_errors++;
    end
    if (monitor_on && !lock)
      unlocked++;
  end

  task automatic step_at(input logic [7:0] level, input int span, output int steps,
                         output int moved);
    logic [5:0] band_start;
    band_start = band;
    steps = 0;
    @(negedge clk);
    word_int = level;
    repeat (span) begin
      @(posedge clk);
      #0.5;
      if (band != band_start) begin
        steps++;
        moved = int'(band) - int'(band_start);
        band_start = band;
        word_int = (moved > 0) ? word_int - 8'd115 : word_int + 8'd115;
      end
    end
  endtask

  task automatic band_step_case;
    int steps;
    int moved;
    int pulses;
    int edges;
    logic [5:0] band_before;

    check(lock && state == LOCKED, "band step: locked at the start");
    shift_enable = 1'b1;
    step_at(8'd229, 60, steps, moved);
    check(steps == 0, $sformatf("band step: none at word 229 (%0d)", steps));
    step_at(8'd25, 60, steps, moved);
    check(steps == 0, $sformatf("band step: none at word 25 (%0d)", steps));

    // up near the top rail, one step, lock kept and runs ignored while shifting
    band_before = band;
    shift_pulses = 0;
    unlocked = 0;
    fork
      step_at(8'd230, 3, steps, moved);
      count_acquires(pulses, 3);
    join
    check(steps == 1 && moved == 1 && pulses == 1 && shift_pulses == 1 && shifting &&
          state == LOCKED && lock && unlocked == 0,
          $sformatf("band step: word 230 steps the band up once (%0d, %0d acquires, %0d pulses)",
                    steps, pulses, shift_pulses));
    bb_run(20);
    check(lock && !lol && shifting && unlocked == 0,
          "band step: a run of 20 right after the step keeps lock");
    while (shifting) cycles(1);
    cycles(20);
    check(lock && !lol && band == band_before + 6'd1 && shift_pulses == 1 && unlocked == 0,
          $sformatf("band step: one step only, band %0d", band));
    bb_run(9);
    check(!lock && lol, "band step: the run counter counts again after the step");
    edges_to_lock(edges, 400);
    check(lock, "band step: relock");

    // down near the bottom rail
    shift_pulses = 0;
    band_before = band;
    step_at(8'd24, 80, steps, moved);
    check(steps == 1 && moved == -1 && shift_pulses == 1 && band == band_before - 6'd1 && lock,
          $sformatf("band step: word 24 steps the band down once (%0d steps, band %0d)", steps,
                    band));

    // none in hold, and none with the step turned off
    @(negedge clk);
    hold = 1'b1;
    step_at(8'd240, 60, steps, moved);
    check(steps == 0 && lock, $sformatf("band step: none in hold (%0d)", steps));
    @(negedge clk);
    hold = 1'b0;
    word_int = 8'd128;
    edges_to_lock(edges, 400);
    shift_enable = 1'b0;
    step_at(8'd240, 60, steps, moved);
    check(steps == 0 && lock, $sformatf("band step: none when turned off (%0d)", steps));
    word_int = 8'd128;
    check(shift_errors == 0,
          $sformatf("band step: each pulse with acquire and shifting (%0d errors)", shift_errors));
  endtask

  // TESTS
  initial begin
    int edges;
    int pulses;
    logic [5:0] band_before;
    logic [7:0] integ_before;

    // SKIP START
    do_reset(1'b1, 5'd13, 6'h2a);
    check(bias_en && band == 6'h2a && m == 4'd6 && sw && !fc_en && fc_clr && !div_rst &&
          !force_word && !acquire && !lock && !lol && !ref_missing,
          "skip: preset codes and idle controls in reset");
    check(state == ACQUIRE, "skip: in acquisition from reset");
    cycles(1);
    check(band == 6'h2a && sw && !force_word && state == ACQUIRE,
          "skip: presets kept after release");
    edges_to_lock(edges, 400);
    check(lock && state == LOCKED && edges == 65,
          $sformatf("skip: lock 64 cycles past the gear (edge %0d, expected 65)", edges));
    check(!lol, "skip: no loss of lock");

    // run lengths at the limit, then loss of lock in skip mode
    bb_run(8);
    check(lock && !lol, "skip: run of lol_run samples keeps lock");
    band_before = band;
    fork
      bb_run(9);
      count_acquires(pulses, 11);
    join
    check(!lock && lol && pulses == 1 && band == band_before,
          "skip: run of lol_run + 1 drops lock, sets lol, acquires from the band");
    edges_to_lock(edges, 400);
    check(lock && !lol, "skip: relock clears lol");

    // the same at the LOCKCFG reset run of 63
    lol_run = 8'd63;
    bb_run(63);
    check(lock && !lol, "skip: run of 63 keeps lock at the reset lol_run");
    fork
      bb_run(64);
      count_acquires(pulses, 66);
    join
    check(!lock && lol && pulses == 1, "skip: run of 64 drops lock at the reset lol_run");
    lol_run = 8'd8;
    edges_to_lock(edges, 400);
    check(lock && !lol, "skip: relock after the run of 64");

    // near a rail in skip mode: presets again, nothing forced
    word_int = 8'd9;
    band_preset = 6'h11;
    fork
      bb_run(9);
      count_acquires(pulses, 11);
    join
    check(pulses == 1 && band == 6'h11 && state == ACQUIRE,
          "skip: loss near a rail acquires from the new preset");
    word_int = 8'd128;
    edges_to_lock(edges, 400);
    check(lock, "skip: relock after the rail case");

    band_preset = 6'h21;
    fork
      pulse_restart;
      count_acquires(pulses, 4);
    join
    check(pulses == 1 && band == 6'h21 && state == ACQUIRE && !lock,
          "skip: restart acquires from the preset");
    cycles(200);
    check(skip_errors == 0,
          $sformatf("skip: div_rst, force_word and fc_en never set (%0d)", skip_errors));

    // BAND SEARCH, all N, both parities of the band, both ends of the range
    // The first case has a fixed count phase, so its integral trials read 255 and 257.
    search_case(16, 33, 136, 0.2, 1'b1);
    search_case(12, 17, 136, -1.0, 1'b0);
    search_case(13, 26, 140, -1.0, 1'b0);
    search_case(14, 41, 132, -1.0, 1'b0);
    search_case(15, 50, 138, -1.0, 1'b0);
    search_case(16, 40, 142, -1.0, 1'b0);
    search_case(13, 0, 140, -1.0, 1'b0);
    search_case(16, 63, 134, -1.0, 1'b0);
    search_case(15, 8, 129, -1.0, 1'b0);

    // A whole band step. Counts read high in the SAR, so it keeps the band below, and
    // the neighbour count picks the one 2 MHz from the target.
    for (int parity = 0; parity < 2; parity++) begin
      place_target(14, 31 + parity, 124);
      count_phase = 0.99;
      do_reset(1'b0, 5'd14, 6'd5);
      wait (state == NEAREST);
      count_phase = 0.3;
      edges_to_acquire(edges, 2000);
      check(band == 6'd31 + parity[5:0],
            $sformatf("nearest band one step above the SAR result (%0d), got %0d",
                      30 + parity, band));
    end
    count_phase = -1.0;

    // DIVIDER RESET AND LOCK at N = 13 (sw = 1 after the searches)
    search_case(13, 22, 134, -1.0, 1'b0);
    cycles(1);
    check(divrst_count == 12 && divrst_errors == 0,
          $sformatf("two-cycle div_rst with sw = n[0], ended with acquire (%0d, %0d errors)",
                    divrst_count, divrst_errors));
    check(divrst_edge_errors == 0, "div_rst changes only at reference edges");
    edges_to_lock(edges, 400);
    check(lock && edges == 65, $sformatf("lock 64 cycles past the gear (%0d)", edges));

    // A window shorter than one lock check ends at the first check's read, 37 cycles in.
    lock_window = 8'd20;
    fork
      bb_run(9);
      count_acquires(pulses, 11);
    join
    edges_to_lock(edges, 400);
    check(lock && edges == 38, $sformatf("lock at the first check with a 20-cycle window (%0d)",
                                         edges));
    lock_window = 8'd64;

    // a long run before lock restarts the gear
    bb_run(9);
    check(lol && !lock, "loss of lock sets lol");
    wait (state == VERIFY);
    band_before = band;
    fork
      bb_run(9);
      count_acquires(pulses, 11);
    join
    check(pulses == 1 && !lock && band == band_before && state == ACQUIRE,
          "long run before lock restarts acquisition");
    edges_to_lock(edges, 400);
    check(lock && !lol, "lock after the retry clears lol");

    // LOSS OF LOCK and the rail rule
    for (int k = 0; k < 4; k++) begin
      logic [7:0] level;
      bit         rail;
      level = (k == 0) ? 8'd10 : (k == 1) ? 8'd9 : (k == 2) ? 8'd244 : 8'd245;
      rail = (k == 1 || k == 3);
      word_int = level;
      band_before = band;
      integ_before = force_int;
      fork
        bb_run(9);
        count_acquires(pulses, 11);
      join
      if (rail) begin
        check(state == BAND && force_word && band == 6'b100000 && force_int == 8'h80 && !sw &&
              pulses == 0 && lol && !lock,
              $sformatf("loss at word %0d restarts band search", level));
        word_int = 8'd128;
        edges_to_acquire(edges, 2000);
        check(edges < 330 && band == 6'd22, "band search after a rail finds the band again");
      end else begin
        check(state == ACQUIRE && !force_word && band == band_before && pulses == 1 &&
              lol && !lock,
              $sformatf("loss at word %0d acquires from the current band", level));
      end
      edges_to_lock(edges, 400);
      check(lock && !lol, $sformatf("relock after the loss at word %0d", level));
    end
    word_int = 8'd128;

    // HOLD
    @(negedge clk);
    hold = 1'b1;
    word_int = 8'd9;
    fork
      bb_run(9);
      count_acquires(pulses, 11);
    join
    check(lol && !lock && state == HELD, "hold: long run sets lol and drops lock");
    count_acquires(pulses, 100);
    check(pulses == 0 && state == HELD && !force_word, "hold: no acquisition while held");
    word_int = 8'd128;
    band_before = band;
    fork
      begin
        @(negedge clk);
        hold = 1'b0;
      end
      count_acquires(pulses, 4);
    join
    check(pulses == 1 && state == ACQUIRE && band == band_before && !force_word,
          "hold: leaving hold acquires from the current band");
    edges_to_lock(edges, 400);
    check(lock && !lol, "hold: relock after hold");

    // hold while locked without a loss, then left
    @(negedge clk);
    hold = 1'b1;
    cycles(50);
    check(lock && !lol, "hold: lock kept while no run is long");
    fork
      begin
        @(negedge clk);
        hold = 1'b0;
      end
      count_acquires(pulses, 4);
    join
    check(pulses == 1 && !lock, "hold: leaving hold while locked acquires");
    edges_to_lock(edges, 400);
    check(lock, "hold: relock");

    // BAND STEP IN LOCK
    band_step_case;

    // REFERENCE STOPPED while locked
    @(negedge clk);
    clk_run = 1'b0;
    #20;
    check(lock, "reference: lock kept 20 ns after the stop");
    #80;
    check(ref_missing && !lock, "reference: ref_missing and lock 0 while stopped");
    check(state == LOCKED && !lol, "reference: sequencer frozen while stopped");
    clk_run = 1'b1;
    fork
      count_acquires(pulses, 8);
    join
    check(!ref_missing, "reference: ref_missing cleared after the reference returns");
    check(pulses == 1 && lol && !lock && state == ACQUIRE,
          "reference: return treated as loss of lock, acquisition restarted");
    edges_to_lock(edges, 400);
    check(lock && !lol, "reference: relock");

    // stopped during the integral search: searches start again
    pulse_restart;
    wait (state == INTEG);
    cycles(10);
    @(negedge clk);
    clk_run = 1'b0;
    #100;
    check(ref_missing && !lock, "reference: missing during the integral search");
    clk_run = 1'b1;
    cycles(6);
    check(state == BAND && band == 6'b100000 && !ref_missing,
          "reference: search restarted from band search");
    edges_to_acquire(edges, 2000);
    check(band == 6'd22, "reference: band found again");
    edges_to_lock(edges, 400);
    check(lock, "reference: lock after the search");

    // RESTART from lock, to a new N
    place_target(15, 37, 131);
    @(negedge clk);
    n = 5'd15;
    pulse_restart;
    cycles(1);
    check(state == BAND && force_word && !lock && band == 6'b100000 && !sw,
          "restart: back to band search, word forced, sw 0");
    edges_to_acquire(edges, 2000);
    check(edges < 330 && band == 6'd37, $sformatf("restart: band for N = 15, got %0d", band));
    edges_to_lock(edges, 400);
    check(lock, "restart: lock at N = 15");

    // restart in the middle of the band search starts it over
    pulse_restart;
    wait (state == NEAREST);
    pulse_restart;
    cycles(1);
    check(state == BAND && band == 6'b100000, "restart: during a search starts it over");
    edges_to_acquire(edges, 2000);
    check(band == 6'd37, "restart: band found after the second restart");

    // A reference stop in skip mode with divclk at 455 MHz, which clears ref_missing
    // before the reference has run three cycles.
    do_reset(1'b1, 5'd14, 6'h19);
    divclk_fast = 1'b1;
    edges_to_lock(edges, 400);
    begin
      bit missing_seen;
      bit lock_seen;
      stop_reference(pulses, missing_seen, lock_seen);
      check(missing_seen && !lock_seen, "skip: ref_missing and lock 0 while stopped");
      check(lock_glitches == 0 && !ref_missing,
            $sformatf("skip: lock stays 0 after the return, fast divclk (%0d)", lock_glitches));
      check(pulses == 1 && band == 6'h19 && !force_word && lol,
            "skip: reacquire from the preset after the reference returns");
    end
    edges_to_lock(edges, 400);
    check(lock, "skip: relock after the stop");
    divclk_fast = 1'b0;

    // LOCK CHECK at N = 16
    place_target(16, 30, 128);
    gear_length = 20;
    do_reset(1'b0, 5'd16, 6'd5);
    edges_to_acquire(edges, 2000);
    edges_to_lock(edges, 400);
    check(lock, "check: locked at N = 16");
    lock_offset = 10.0;
    cycles(300);
    check(lock && !lol, "check: 10 MHz off, within a count, keeps lock");
    lock_offset = -40.0;
    for (edges = 0; edges < 80 && lock; edges++)
      cycles(1);
    check(!lock && lol && state == BAND && force_word,
          $sformatf("check: 40 MHz slow loses lock at a check and starts band search (%0d edges)",
                    edges));
    lock_offset = 0.0;
    edges_to_acquire(edges, 2000);
    edges_to_lock(edges, 400);
    check(lock, "check: relock after the band search");

    // in the gear, two checks that read fast in a row start band search, a pass resets them
    gear_length = 400;
    fork
      bb_run(9);
      count_acquires(pulses, 11);
    join
    lock_offset = 40.0;
    cycles(40);
    check(state == ACQUIRE, "check: one check reading fast in the gear does not act");
    lock_offset = 0.0;
    cycles(37);
    lock_offset = 40.0;
    cycles(37);
    check(state == ACQUIRE, "check: fast, pass, fast in the gear does not act");
    lock_offset = -40.0;
    cycles(37);
    check(state == ACQUIRE, "check: fast then slow in the gear does not act");
    cycles(37);
    check(state == BAND, $sformatf("check: slow twice in the gear starts band search (state %0d)",
                                   state));
    lock_offset = 0.0;
    gear_length = 20;
    edges_to_acquire(edges, 2000);
    edges_to_lock(edges, 400);
    check(lock, "check: relock after the gear case");

    // a check that fails in the lock window starts band search, lock never set
    fork
      bb_run(9);
      count_acquires(pulses, 11);
    join
    lock_offset = 40.0;
    edges = 0;
    for (int i = 0; i < 80 && state != BAND; i++) begin
      cycles(1);
      if (lock) edges++;
    end
    check(state == BAND && edges == 0, "check: a fast check in the lock window withholds lock");
    lock_offset = 0.0;

    // hold stops the check
    edges_to_acquire(edges, 2000);
    edges_to_lock(edges, 400);
    @(negedge clk);
    hold = 1'b1;
    lock_offset = 80.0;
    edges = 0;
    for (int i = 0; i < 100; i++) begin
      cycles(1);
      if (fc_en) edges++;
    end
    check(edges == 0 && lock, $sformatf("check: no count in hold (%0d edges)", edges));
    lock_offset = 0.0;
    @(negedge clk);
    hold = 1'b0;
    edges_to_lock(edges, 400);
    check(lock, "check: relock after hold");

    // a new N: m and sw change at the edge that clears lock
    @(negedge clk);
    n = 5'd13;
    restart = 1'b1;
    #0.5;
    check(lock && m == 4'd8 && !sw, "new N: divider kept before the edge");
    @(posedge clk);
    #0.5;
    check(!lock && m == 4'd6 && !sw && state == BAND,
          "new N: m and lock change at one edge, sw 0 for band search");
    @(negedge clk);
    restart = 1'b0;

    // skip: checks from the first lock on; a slow DCO reloads the band preset
    do_reset(1'b1, 5'd16, 6'h1e);
    edges_to_lock(edges, 400);
    check(lock && edges == 65, $sformatf("skip check: first lock without a check (%0d)", edges));
    cycles(100);
    check(lock && checks_cut + checks > 0, "skip check: lock kept with checks running");
    band_preset = 6'h1f;
    lock_offset = -40.0;
    for (edges = 0; edges < 80 && lock; edges++)
      cycles(1);
    check(!lock && lol && state == ACQUIRE && band == 6'h1f && !force_word,
          $sformatf("skip check: a slow check reloads the band preset and acquires (%0d edges)",
                    edges));
    lock_offset = 0.0;
    edges_to_lock(edges, 400);
    check(lock && edges == 65, $sformatf("skip check: relock after the window with a check passed (%0d)",
                                         edges));

    // divclk rising 1 ps either side of each reference edge, as in lock
    divclk_locked = 1'b1;
    edges = 0;
    for (int i = 0; i < 3000; i++) begin
      cycles(1);
      if (ref_missing || !lock) edges++;
    end
    check(edges == 0, $sformatf("divclk on the reference edge: no missing reference (%0d edges)",
                                edges));
    divclk_locked = 1'b0;

    // SUMMARY OF THE MONITORS
    check(x_errors == 0, $sformatf("no unknown output after reset (%0d)", x_errors));
    check(skip_errors == 0, $sformatf("skip mode never forced anything (%0d)", skip_errors));
    check(windows > 100 && window_errors == 0,
          $sformatf("windows of 16 and 32 cycles (%0d windows, %0d errors)", windows,
                    window_errors));
    check(windows_cut == 1,
          $sformatf("one window cut short, by the stopped reference (%0d)", windows_cut));
    check(settle_errors == 0, $sformatf("codes settled 4 cycles before each window (%0d)",
                                        settle_errors));
    check(count_errors == 0,
          $sformatf("searches count with sw 0 and the word forced, lock checks at N (%0d)",
                    count_errors));
    check(checks > 10, $sformatf("lock checks of 32 cycles run (%0d, %0d cut)", checks,
                                  checks_cut));
    check(read_errors == 0, $sformatf("count read one cycle after the window (%0d)",
                                      read_errors));
    check(pulse_errors == 0, $sformatf("acquire is a one-cycle pulse (%0d)", pulse_errors));
    check(lock_missing_errors == 0,
          $sformatf("lock never with ref_missing (%0d)", lock_missing_errors));
    check(divrst_errors == 0, $sformatf("divider reset rules (%0d)", divrst_errors));

    $display("%0d passed, %0d failed", passed, failed);
`ifdef VERILATOR
    tb_report(passed, failed);
`endif
    $finish;
  end

  // WATCHDOG
  initial begin
    #2000000;
    $display("FAIL testbench timed out");
    $display("%0d passed, %0d failed", passed, failed + 1);
`ifdef VERILATOR
    tb_report(passed, failed + 1);
`endif
    $finish;
  end

endmodule
