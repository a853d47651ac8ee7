// Sign-sign LMS calibration of kp and ki from the bang-bang autocorrelation (PICO).
module sairo_pico #(
  parameter int unsigned WINDOW      = 4096,   // updates over which a rail push is judged
  parameter int unsigned DONE_UPDATES = 65536,
  parameter int unsigned KP_TARGET   = 4       // lag-1 product kp settles at, in 64ths
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bb,
  input  logic       enable,         // calibrate mode, gear off, word not forced
  input  logic       restart,        // presets back, flags cleared
  input  logic       kp_load,        // kp from its preset at the coming edge
  input  logic       ki_load,
  input  logic [6:0] kp_preset,
  input  logic [9:0] ki_preset,
  input  logic [2:0] kp_rate,        // kp moves one code per 2^kp_rate net updates
  input  logic [1:0] ki_rate,        // ki moves one code per 2^(kp_rate + 6 + ki_rate)
  input  logic [6:0] kp_ceiling,
  input  logic [1:0] ki_ratio,       // ki <= kp * 2^(ki_ratio + 2)
  output logic [6:0] kp,
  output logic [9:0] ki,
  output logic       kp_at_ceiling,
  output logic       cal_failed,
  output logic       cal_done
);

  // Each accumulator carries enough fraction bits for its slowest step.
  localparam int unsigned KP_FRAC     = 13;
  localparam int unsigned KI_FRAC     = 16;
  localparam int unsigned KP_BITS     = 7 + KP_FRAC;
  localparam int unsigned KI_BITS     = 10 + KI_FRAC;
  localparam int unsigned WINDOW_BITS = $clog2(WINDOW);
  localparam int unsigned DONE_BITS   = $clog2(DONE_UPDATES);
  localparam logic [9:0]  KI_MIN      = 10'd1;
  localparam logic [9:0]  KI_MAX      = 10'd1023;

  // STEPS
  // kp rises by a little less than it falls, so it settles where the lag-1 product of bb
  // is KP_TARGET/64 rather than zero. That holds the loop gain a little under the
  // jitter optimum at every corner, which a fixed kp code cannot do.
  logic [KP_BITS-1:0] kp_increment;
  logic [KP_BITS-1:0] kp_bias;
  logic [KP_BITS-1:0] kp_rise;
  logic [KP_BITS-1:0] kp_fall;
  logic [KI_BITS-1:0] ki_increment;
  logic [4:0]         ki_shift;

  assign ki_shift     = 5'd6 + {2'd0, kp_rate} + {3'd0, ki_rate};
  assign kp_increment = KP_BITS'(1) << (4'(KP_FRAC) - {1'b0, kp_rate});
  assign kp_bias      = KP_BITS'(KP_TARGET) << (4'(KP_FRAC - 6) - {1'b0, kp_rate});
  assign kp_rise      = kp_increment - kp_bias;
  assign kp_fall      = kp_increment + kp_bias;
  assign ki_increment = KI_BITS'(1) << (5'(KI_FRAC) - ki_shift);

  // LIMITS
  // A kp ceiling of 0 is read as 1, so the floor never sits above the ceiling. The ki
  // ceiling follows the kp code that holds after the coming edge.
  // The ceiling bounds rises only. A kp above it, from a preset, may step down but never
  // up, so the pull-in after the gear keeps a large preset and PICO walks it down.
  logic               fail_now;
  logic               kp_reload;
  logic [6:0]         ceiling;
  logic [6:0]         kp_top;
  logic [6:0]         kp_default;
  logic [6:0]         kp_basis;
  logic [11:0]        ki_relative;
  logic [9:0]         ki_top;
  logic [9:0]         ki_default;
  logic [KP_BITS-1:0] kp_low;
  logic [KP_BITS-1:0] kp_high;
  logic [KI_BITS-1:0] ki_low;
  logic [KI_BITS-1:0] ki_high;

  assign kp_reload   = !rst_n || restart || fail_now || kp_load;
  assign ceiling     = (kp_ceiling == 7'd0) ? 7'd1 : kp_ceiling;
  assign kp_top      = (kp > ceiling) ? kp : ceiling;
  assign kp_basis    = kp_reload ? kp_default : kp;
  assign ki_relative = {5'd0, kp_basis} << ({1'b0, ki_ratio} + 3'd2);
  assign ki_top      = (ki_relative > {2'd0, KI_MAX}) ? KI_MAX : ki_relative[9:0];
  assign kp_low      = {7'd1, {KP_FRAC{1'b0}}};
  assign kp_high     = {kp_top, {KP_FRAC{1'b1}}};
  assign ki_low      = {KI_MIN, {KI_FRAC{1'b0}}};
  assign ki_high     = {ki_top, {KI_FRAC{1'b1}}};

  // PRESET GAINS
  // kp is clamped to its floor alone and ki into its limits, each half a code above, so
  // the first step either way is a half code.
  logic [KP_BITS-1:0] kp_start;
  logic [KI_BITS-1:0] ki_start;

  always_comb begin
    if (kp_preset < 7'd1)
      kp_default = 7'd1;
    else
      kp_default = kp_preset;

    if (ki_preset < KI_MIN)
      ki_default = KI_MIN;
    else if (ki_preset > ki_top)
      ki_default = ki_top;
    else
      ki_default = ki_preset;
  end

  assign kp_start = {kp_default, 1'b1, {(KP_FRAC - 1){1'b0}}};
  assign ki_start = {ki_default, 1'b1, {(KI_FRAC - 1){1'b0}}};

  // BB HISTORY
  logic bb_1;
  logic bb_2;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      bb_1 <= 1'b0;
      bb_2 <= 1'b0;
    end else begin
      bb_1 <= bb;
      bb_2 <= bb_1;
    end
  end

  // ACCUMULATORS
  // Equal samples at a lag mean positive correlation there, which raises that gain.
  logic               active;
  logic               kp_up;
  logic               ki_up;
  logic [KP_BITS-1:0] kp_acc;
  logic [KI_BITS-1:0] ki_acc;
  logic [KP_BITS:0]   kp_move;
  logic [KI_BITS:0]   ki_move;
  logic [KP_BITS-1:0] kp_step;
  logic [KI_BITS-1:0] ki_step;
  logic [KP_BITS-1:0] kp_next;
  logic [KI_BITS-1:0] ki_next;

  assign active = enable && !cal_failed;
  assign kp_up  = (bb == bb_1);
  assign ki_up  = (bb == bb_2);

  always_comb begin
    kp_move = {1'b0, kp_acc};
    ki_move = {1'b0, ki_acc};
    if (active) begin
      if (kp_up)
        kp_move = {1'b0, kp_acc} + {1'b0, kp_rise};
      else
        kp_move = (kp_acc > kp_fall) ? {1'b0, kp_acc - kp_fall} : '0;

      if (ki_up)
        ki_move = {1'b0, ki_acc} + {1'b0, ki_increment};
      else
        ki_move = (ki_acc > ki_increment) ? {1'b0, ki_acc - ki_increment} : '0;
    end

    // The limits also apply while frozen, so a lowered ki ratio takes effect at once.
    if (kp_move < {1'b0, kp_low})
      kp_step = kp_low;
    else if (kp_move > {1'b0, kp_high})
      kp_step = kp_high;
    else
      kp_step = kp_move[KP_BITS-1:0];

    if (ki_move < {1'b0, ki_low})
      ki_step = ki_low;
    else if (ki_move > {1'b0, ki_high})
      ki_step = ki_high;
    else
      ki_step = ki_move[KI_BITS-1:0];
  end

  // CALIBRATION FAILURE
  // While a gain's code sits at a failure rail, its updates are tallied over a window,
  // plus one toward the rail and minus one away. A window that ends above zero fails
  // calibration. Leaving the rail drops the window. The kp ceiling is no failure rail.
  logic                   kp_rail;
  logic                   ki_rail;
  logic                   kp_toward;
  logic                   ki_toward;
  logic [WINDOW_BITS-1:0] kp_updates;
  logic [WINDOW_BITS-1:0] ki_updates;
  logic [WINDOW_BITS+1:0] kp_tally;     // two's complement, -WINDOW..WINDOW
  logic [WINDOW_BITS+1:0] ki_tally;
  logic [WINDOW_BITS+1:0] kp_tally_next;
  logic [WINDOW_BITS+1:0] ki_tally_next;
  logic                   kp_window_end;
  logic                   ki_window_end;

  assign kp_rail   = (kp == 7'd1);
  assign ki_rail   = (ki == KI_MIN) || (ki == KI_MAX);
  assign kp_toward = !kp_up;
  assign ki_toward = (ki == KI_MIN) ? !ki_up : ki_up;

  assign kp_tally_next = kp_toward ? kp_tally + 1'b1 : kp_tally - 1'b1;
  assign ki_tally_next = ki_toward ? ki_tally + 1'b1 : ki_tally - 1'b1;
  assign kp_window_end = kp_rail && (kp_updates == WINDOW_BITS'(WINDOW - 1));
  assign ki_window_end = ki_rail && (ki_updates == WINDOW_BITS'(WINDOW - 1));

  assign fail_now = active &&
                    ((kp_window_end && !kp_tally_next[WINDOW_BITS+1] && kp_tally_next != '0) ||
                     (ki_window_end && !ki_tally_next[WINDOW_BITS+1] && ki_tally_next != '0));

  always_ff @(posedge clk) begin
    if (!rst_n || restart) begin
      kp_updates <= '0;
      ki_updates <= '0;
      kp_tally   <= '0;
      ki_tally   <= '0;
      cal_failed <= 1'b0;
    end else if (active) begin
      if (!kp_rail || kp_window_end) begin
        kp_updates <= '0;
        kp_tally   <= '0;
      end else begin
        kp_updates <= kp_updates + 1'b1;
        kp_tally   <= kp_tally_next;
      end

      if (!ki_rail || ki_window_end) begin
        ki_updates <= '0;
        ki_tally   <= '0;
      end else begin
        ki_updates <= ki_updates + 1'b1;
        ki_tally   <= ki_tally_next;
      end

      if (fail_now)
        cal_failed <= 1'b1;
    end
  end

  // CALIBRATION DONE
  logic [DONE_BITS-1:0] done_count;

  always_ff @(posedge clk) begin
    if (!rst_n || restart) begin
      done_count <= '0;
      cal_done   <= 1'b0;
    end else if (active && !fail_now) begin
      done_count <= done_count + 1'b1;
      if (done_count == DONE_BITS'(DONE_UPDATES - 1))
        cal_done <= 1'b1;
    end
  end

  // GAINS
  always_comb begin
    kp_next = kp_step;
    ki_next = ki_step;
    if (!rst_n || restart || fail_now) begin
      kp_next = kp_start;
      ki_next = ki_start;
    end else begin
      if (kp_load)
        kp_next = kp_start;
      if (ki_load)
        ki_next = ki_start;
    end
  end

  always_ff @(posedge clk) begin
    kp_acc <= kp_next;
    ki_acc <= ki_next;
  end

  assign kp            = kp_acc[KP_BITS-1:KP_FRAC];
  assign ki            = ki_acc[KI_BITS-1:KI_FRAC];
  assign kp_at_ceiling = (kp == ceiling);

endmodule
