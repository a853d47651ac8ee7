// Start-up sequencer of SAIRO with band and integral search, lock detection and a reference watchdog.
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
  input  logic        shift_enable,  // BAND band step nonzero: step the band near a rail in lock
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
  output logic        shift_up,      // one-cycle pulse: band up and word down by a band step
  output logic        shift_down,    // one-cycle pulse: band down and word up by a band step
  output logic        shifting,      // gear kept on and run counter held after a band step
  output logic        long_run,      // P bank at full scale for the coming cycle
  output logic        lock,
  output logic        lol,
  output logic        ref_missing,
  output logic [3:0]  state
);

  // STATE CODES
  localparam logic [3:0] SETTLE  = 4'd0;   // bias settling after reset
  localparam logic [3:0] BAND    = 4'd1;   // band search, 16-cycle counts
  localparam logic [3:0] NEAREST = 4'd2;   // count of the neighbouring band
  localparam logic [3:0] INTEG   = 4'd3;   // integral search, 32-cycle counts
  localparam logic [3:0] DIVRST  = 4'd4;   // divider held in reset before the gear
  localparam logic [3:0] ACQUIRE = 4'd5;   // acquisition gear
  localparam logic [3:0] VERIFY  = 4'd6;   // lock window
  localparam logic [3:0] LOCKED  = 4'd7;   // locked
  localparam logic [3:0] HELD    = 4'd8;   // lock lost in hold, waiting for hold to end

  // TIMING
  // A trial holds fc_clr over ticks 0..2, releases it at tick 3 and counts from tick 4.
  // cnt is read at the edge that ends the tick after the window, one cycle after fc_en
  // falls, because the ripple counter keeps its count only as charge.
  localparam logic [7:0] SETTLE_LAST = 8'd31;
  localparam logic [7:0] CLEAR_END   = 8'd3;
  localparam logic [7:0] COUNT_START = 8'd4;
  localparam logic [7:0] BAND_READ   = 8'd20;    // 16-cycle window
  localparam logic [7:0] INTEG_READ  = 8'd36;    // 32-cycle window
  localparam logic [7:0] ACQ_BLIND   = 8'd2;     // edges before gear is looked at
  localparam logic [7:0] CHECK_READ  = 8'd36;    // 32-cycle window of the frequency check
  localparam logic [9:0] CHECK_TOL   = 10'd1;    // counts either side of 32M taken as lock

  // Integer part of the word within 8 LSB of a rail (the word is clamped to 1..253)
  localparam logic [7:0] RAIL_LOW  = 8'd9;
  localparam logic [7:0] RAIL_HIGH = 8'd245;

  // Integer part of the word at which a locked loop steps the band, and the cycles after
  // the step with the gear kept on and the run counter held
  localparam logic [7:0] SHIFT_LOW    = 8'd24;
  localparam logic [7:0] SHIFT_HIGH   = 8'd230;
  localparam logic [5:0] SHIFT_CYCLES = 6'd32;

  // REGISTERS
  logic [3:0] state_q, state_n;
  logic [7:0] tick_q, tick_n;
  logic [2:0] bit_q, bit_n;
  logic [5:0] band_q, band_n;
  logic [7:0] integ_q, integ_n;
  logic [5:0] last_band_q, last_band_n;
  logic [9:0] last_count_q, last_count_n;
  logic       last_fast_q, last_fast_n;
  logic [7:0] run_q, run_n;
  logic       bb_last_q;
  logic       hold_q;
  logic       lol_q, lol_n;
  logic       acquire_n;
  logic       lock_q;
  logic       fc_en_q;
  logic       fc_clr_q;
  logic       div_rst_q;
  logic       force_q;
  logic       sw_q;
  logic [3:0] m_q;
  logic [7:0] ftick_q, ftick_n;
  logic       check_q, check_n;
  logic       armed_q, armed_n;      // lock seen since the last start from the presets
  logic       presets_q, presets_n;  // acquisition started from the presets in skip mode
  logic       fpass_q, fpass_n;      // a check has passed in this lock window
  logic       ffail_q, ffail_n;      // the last check of this gear failed
  logic       fslow_q, fslow_n;      // and read slow
  logic       shift_up_q, shift_up_n;
  logic       shift_down_q, shift_down_n;
  logic [5:0] shift_left_q, shift_left_n;

  // REFERENCE WATCHDOG
  logic       ref_toggle;
  logic       ref_ack;
  logic       lost_meta;
  logic       lost_seen;
  logic       divclk_rst_meta;
  logic       divclk_rst_n;
  logic       toggle_meta;
  logic       toggle_seen;
  logic       toggle_last;
  logic       ack_meta;
  logic       ack_seen;
  logic [3:0] still_q;
  logic [3:0] still_n;
  logic       lost;          // divclk domain, set with missing_q, cleared once clk has seen it
  logic       missing_q;

  // TARGETS
  logic [9:0] target_band;     // 8N
  logic [9:0] target_integ;    // 16N

  assign target_band  = {2'b00, n, 3'b000};
  assign target_integ = {1'b0, n, 4'b0000};

  // TRIAL DECISIONS
  logic        band_fast;
  logic        integ_fast;
  logic [5:0]  band_mask;
  logic [7:0]  integ_mask;
  logic [5:0]  band_kept;
  logic [7:0]  integ_kept;
  logic [7:0]  integ_final;
  logic [9:0]  dist_now;
  logic [9:0]  dist_last;
  logic [5:0]  sar_band;

  assign band_fast  = (cnt > target_band);
  assign integ_fast = (cnt > target_integ);
  assign band_mask  = 6'b000001 << bit_q;
  assign integ_mask = 8'b00000001 << bit_q;
  assign band_kept  = band_fast ? (band_q & ~band_mask) : band_q;
  assign integ_kept = integ_fast ? (integ_q & ~integ_mask) : integ_q;

  // A count of 16N + 1 or more reads fast, which on average puts the compare half a count
  // (16 LSB) above the target, so the result is taken half a step below the last kept step.
  assign integ_final = (integ_kept[7:4] == 4'd0) ? 8'h00 : {integ_kept[7:4] - 4'd1, 4'h8};

  assign dist_now  = (cnt > target_band) ? cnt - target_band : target_band - cnt;
  assign dist_last = (last_count_q > target_band) ? last_count_q - target_band
                                                  : target_band - last_count_q;

  // The SAR result is the lower of the two candidates, and it wins a tie.
  assign sar_band = last_fast_q ? band_q : last_band_q;

  // FREQUENCY CHECK
  // After the hand-over the prescaler divides by three once a division, so a 32-cycle count
  // in lock is exactly 32M, give or take one count of window phase.
  logic [9:0] check_target;
  logic [9:0] check_dist;
  logic       check_read;
  logic       freq_bad;
  logic       freq_ok;
  logic       freq_slow;

  assign check_target = {1'b0, m_q, 5'b00000};
  assign check_dist   = (cnt > check_target) ? cnt - check_target : check_target - cnt;
  assign check_read   = check_q && (ftick_q == CHECK_READ);
  assign freq_bad     = check_read && (check_dist > CHECK_TOL);
  assign freq_ok      = check_read && (check_dist <= CHECK_TOL);
  assign freq_slow    = (cnt < check_target);

  // LOCK RULES
  logic near_rail;
  logic hold_fall;
  logic ref_event;
  logic slip;
  logic loss;

  assign near_rail = (word_int <= RAIL_LOW) || (word_int >= RAIL_HIGH);
  assign hold_fall = hold_q && !hold;

  // BAND STEP IN LOCK
  // The step is decided at one edge and made at the next, where the band, the word and
  // the gear all change together.
  logic shift_high;
  logic shift_low;
  logic shift_due;
  logic shift_made;

  assign shift_high = (word_int >= SHIFT_HIGH) && (band_q != 6'h3f);
  assign shift_low  = (word_int <= SHIFT_LOW) && (band_q != 6'h00);
  assign shift_due  = shift_enable && !hold && !gear && (shift_left_q == 6'd0) &&
                      (shift_high || shift_low);
  assign shift_made = shift_up_q || shift_down_q;

  always_comb begin
    if ((state_q != VERIFY && state_q != LOCKED) || shift_left_q != 6'd0)
      run_n = 8'd0;
    else if (bb == bb_last_q && run_q != 8'd0)
      run_n = (run_q == 8'hff) ? run_q : run_q + 8'd1;
    else
      run_n = 8'd1;
  end

  assign slip = (state_q == VERIFY || state_q == LOCKED) && (run_n > lol_run);
  assign loss = slip || ref_event;

  // LONG RUN IN LOCK
  // Past half the loss-of-lock length the whole P bank is switched in until the decision
  // changes, so an error just beyond kp's reach, which a low ki removes slowly, turns back
  // within the run. A length of 255, where the counter stops, turns this off with the run rule.
  assign long_run = (state_q == LOCKED) && !hold && (lol_run != 8'hff) &&
                    (run_n > {1'b0, lol_run[7:1]});

  // NEXT STATE
  logic want_acquire;
  logic want_search;

  always_comb begin
    state_n      = state_q;
    tick_n       = tick_q;
    bit_n        = bit_q;
    band_n       = band_q;
    integ_n      = integ_q;
    last_band_n  = last_band_q;
    last_count_n = last_count_q;
    last_fast_n  = last_fast_q;
    lol_n        = lol_q;
    armed_n      = armed_q;
    presets_n    = presets_q;
    fpass_n      = fpass_q || freq_ok;
    ffail_n      = ffail_q;
    fslow_n      = fslow_q;
    acquire_n    = 1'b0;
    want_acquire = 1'b0;
    want_search  = 1'b0;
    shift_up_n   = 1'b0;
    shift_down_n = 1'b0;
    shift_left_n = (shift_left_q != 6'd0) ? shift_left_q - 6'd1 : 6'd0;

    if (shift_up_q)
      band_n = band_q + 6'd1;
    else if (shift_down_q)
      band_n = band_q - 6'd1;

    case (state_q)
      SETTLE: begin
        if (tick_q == SETTLE_LAST)
          want_search = 1'b1;
        else
          tick_n = tick_q + 8'd1;
      end

      BAND: begin
        if (tick_q != BAND_READ) begin
          tick_n = tick_q + 8'd1;
        end else if (bit_q != 3'd0) begin
          band_n = band_kept | (band_mask >> 1);
          bit_n  = bit_q - 3'd1;
          tick_n = 8'd0;
        end else begin
          // Count the neighbour on the side of the last compare next.
          last_band_n  = band_q;
          last_count_n = cnt;
          last_fast_n  = band_fast;
          if (band_fast)
            band_n = band_kept;
          else if (band_q != 6'h3f)
            band_n = band_q + 6'd1;
          state_n = NEAREST;
          tick_n  = 8'd0;
        end
      end

      NEAREST: begin
        if (tick_q != BAND_READ) begin
          tick_n = tick_q + 8'd1;
        end else begin
          if (dist_now < dist_last)
            band_n = band_q;
          else if (dist_last < dist_now)
            band_n = last_band_q;
          else
            band_n = sar_band;
          integ_n = 8'h80;
          bit_n   = 3'd7;
          state_n = INTEG;
          tick_n  = 8'd0;
        end
      end

      INTEG: begin
        if (tick_q != INTEG_READ) begin
          tick_n = tick_q + 8'd1;
        end else if (bit_q != 3'd4) begin
          integ_n = integ_kept | (integ_mask >> 1);
          bit_n   = bit_q - 3'd1;
          tick_n  = 8'd0;
        end else begin
          integ_n = integ_final;
          state_n = DIVRST;
          tick_n  = 8'd0;
        end
      end

      DIVRST: begin
        if (tick_q == 8'd1)
          want_acquire = 1'b1;
        else
          tick_n = tick_q + 8'd1;
      end

      ACQUIRE: begin
        // Two checks in a row that read off the same way mean the gear cannot pull in.
        if (freq_bad && !hold) begin
          if (ffail_q && fslow_q == freq_slow)
            want_search = 1'b1;
          ffail_n = 1'b1;
          fslow_n = freq_slow;
        end else if (freq_ok) begin
          ffail_n = 1'b0;
        end
        if (tick_q != ACQ_BLIND)
          tick_n = tick_q + 8'd1;
        else if (!gear) begin
          state_n = VERIFY;
          tick_n  = 8'd0;
        end
      end

      VERIFY: begin
        if (loss) begin
          if (hold)
            tick_n = 8'd0;
          else if (near_rail)
            want_search = 1'b1;
          else
            want_acquire = 1'b1;
        end else if (freq_bad) begin
          if (hold)
            tick_n = 8'd0;
          else
            want_search = 1'b1;
        end else if ({1'b0, tick_q} + 9'd1 >= {1'b0, lock_window}) begin
          // Lock waits for a passing check when the window is shorter than one.
          if (fpass_n || !check_q) begin
            state_n = LOCKED;
            lol_n   = 1'b0;
            armed_n = 1'b1;
          end
        end else begin
          tick_n = tick_q + 8'd1;
        end
      end

      LOCKED: begin
        if (loss || freq_bad) begin
          lol_n = 1'b1;
          if (hold)
            state_n = HELD;
          else if (near_rail || freq_bad)
            want_search = 1'b1;
          else
            want_acquire = 1'b1;
        end
      end

      default: ;
    endcase

    // Events that cut a search short or restart the gear
    if (ref_event && (state_q == BAND || state_q == NEAREST || state_q == INTEG ||
                      state_q == DIVRST))
      want_search = 1'b1;
    if (ref_event && state_q == ACQUIRE && !hold) begin
      if (near_rail)
        want_search = 1'b1;
      else
        want_acquire = 1'b1;
    end
    if (hold_fall && state_q >= ACQUIRE)
      want_acquire = 1'b1;
    if (restart && (state_q != SETTLE || skip)) begin
      want_search = 1'b1;
      armed_n     = 1'b0;
    end

    if (want_search) begin
      presets_n = skip;
      if (skip) begin
        band_n    = band_preset;
        acquire_n = 1'b1;
        state_n   = ACQUIRE;
      end else begin
        band_n  = 6'b100000;
        integ_n = 8'h80;
        bit_n   = 3'd5;
        state_n = BAND;
      end
      tick_n = 8'd0;
    end else if (want_acquire) begin
      acquire_n = 1'b1;
      state_n   = ACQUIRE;
      tick_n    = 8'd0;
    end else if (state_q == LOCKED && !loss && !freq_bad && shift_due) begin
      acquire_n    = 1'b1;
      shift_up_n   = shift_high;
      shift_down_n = !shift_high;
      shift_left_n = SHIFT_CYCLES;
    end

    // Every check starts afresh with a new state or gear, and the gear's tally with it.
    // Hold keeps the counter still, as it does the word.
    check_n = (state_n == ACQUIRE || state_n == VERIFY || state_n == LOCKED) &&
              (armed_n || !presets_n) && !hold;
    // A band step starts it afresh once more, so the new codes settle before the window.
    if (!check_n || state_n != state_q || acquire_n || shift_made || ftick_q == CHECK_READ)
      ftick_n = 8'd0;
    else
      ftick_n = ftick_q + 8'd1;
    if (state_n != state_q || acquire_n || shift_made) begin
      ffail_n = 1'b0;
      fpass_n = 1'b0;
    end
  end

  // REGISTERED OUTPUTS
  // Every analog control comes straight from a flop, so a decode glitch never reaches
  // the counter's clock gate.
  logic trial_n;
  logic [7:0] read_n;
  logic count_n;
  logic clear_n;

  assign trial_n = (state_n == BAND || state_n == NEAREST || state_n == INTEG);
  assign read_n  = (state_n == INTEG) ? INTEG_READ : BAND_READ;
  assign count_n = (trial_n && tick_n >= COUNT_START && tick_n < read_n) ||
                   (check_n && ftick_n >= COUNT_START && ftick_n < CHECK_READ);
  assign clear_n = !(trial_n && tick_n >= CLEAR_END) && !(check_n && ftick_n >= CLEAR_END);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state_q      <= skip ? ACQUIRE : SETTLE;
      tick_q       <= 8'd0;
      bit_q        <= 3'd0;
      band_q       <= band_preset;
      integ_q      <= 8'h80;
      last_band_q  <= 6'd0;
      last_count_q <= 10'd0;
      last_fast_q  <= 1'b0;
      run_q        <= 8'd0;
      bb_last_q    <= 1'b0;
      hold_q       <= 1'b0;
      lol_q        <= 1'b0;
      lock_q       <= 1'b0;
      acquire      <= 1'b0;
      fc_en_q      <= 1'b0;
      fc_clr_q     <= 1'b1;
      div_rst_q    <= 1'b0;
      force_q      <= !skip;
      sw_q         <= n[0];
      m_q          <= n[4:1];
      ftick_q      <= 8'd0;
      check_q      <= 1'b0;
      armed_q      <= 1'b0;
      presets_q    <= skip;
      fpass_q      <= 1'b0;
      ffail_q      <= 1'b0;
      fslow_q      <= 1'b0;
      shift_up_q   <= 1'b0;
      shift_down_q <= 1'b0;
      shift_left_q <= 6'd0;
    end else begin
      state_q      <= state_n;
      tick_q       <= tick_n;
      bit_q        <= bit_n;
      band_q       <= band_n;
      integ_q      <= integ_n;
      last_band_q  <= last_band_n;
      last_count_q <= last_count_n;
      last_fast_q  <= last_fast_n;
      run_q        <= run_n;
      bb_last_q    <= bb;
      hold_q       <= hold;
      lol_q        <= lol_n;
      lock_q       <= (state_n == LOCKED);
      acquire      <= acquire_n;
      fc_en_q      <= count_n;
      fc_clr_q     <= clear_n;
      div_rst_q    <= (state_n == DIVRST);
      force_q      <= (state_n <= DIVRST);
      // m and sw change together, at the edge that clears lock after a new N
      sw_q         <= n[0] && !trial_n;
      m_q          <= n[4:1];
      ftick_q      <= ftick_n;
      check_q      <= check_n;
      armed_q      <= armed_n;
      presets_q    <= presets_n;
      fpass_q      <= fpass_n;
      ffail_q      <= ffail_n;
      fslow_q      <= fslow_n;
      shift_up_q   <= shift_up_n;
      shift_down_q <= shift_down_n;
      shift_left_q <= shift_left_n;
    end
  end

  // MISSING REFERENCE
  // The reference toggles a flop that divclk samples. The flag `lost` stays set until
  // the clk domain has seen it, so a stop is reported even when divclk clears
  // ref_missing before clk has run two cycles.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      ref_toggle <= 1'b0;
      lost_meta  <= 1'b0;
      lost_seen  <= 1'b0;
      ref_ack    <= 1'b0;
    end else begin
      ref_toggle <= !ref_toggle;
      lost_meta  <= lost;
      lost_seen  <= lost_meta;
      ref_ack    <= lost_seen;
    end
  end

  assign ref_event = lost_seen && !ref_ack;

  assign still_n = (toggle_seen != toggle_last) ? 4'd0 :
                   (still_q == 4'd15) ? still_q : still_q + 4'd1;

  // The divclk domain runs on the falling edge, half a reference period from the edge that
  // toggles ref_toggle in lock, where a rising-edge sample would race it.
  always_ff @(negedge divclk) begin
    divclk_rst_meta <= rst_n;
    divclk_rst_n    <= divclk_rst_meta;
  end

  always_ff @(negedge divclk) begin
    if (!divclk_rst_n) begin
      toggle_meta <= 1'b0;
      toggle_seen <= 1'b0;
      toggle_last <= 1'b0;
      ack_meta    <= 1'b0;
      ack_seen    <= 1'b0;
      still_q     <= 4'd0;
      missing_q   <= 1'b0;
      lost        <= 1'b0;
    end else begin
      toggle_meta <= ref_toggle;
      toggle_seen <= toggle_meta;
      toggle_last <= toggle_seen;
      ack_meta    <= ref_ack;
      ack_seen    <= ack_meta;
      still_q     <= still_n;
      missing_q   <= (still_n >= 4'd8);
      if (still_n >= 4'd8)
        lost <= 1'b1;
      else if (ack_seen)
        lost <= 1'b0;
    end
  end

  // OUTPUTS
  assign band        = band_q;
  assign m           = m_q;
  assign sw          = sw_q;
  assign fc_en       = fc_en_q;
  assign fc_clr      = fc_clr_q;
  assign div_rst     = div_rst_q;
  assign bias_en     = 1'b1;
  assign force_word  = force_q;
  assign force_int   = integ_q;
  assign shift_up    = shift_up_q;
  assign shift_down  = shift_down_q;
  assign shifting    = (shift_left_q != 6'd0);
  assign lock        = lock_q && !lost && !missing_q;
  assign lol         = lol_q;
  assign ref_missing = missing_q;
  assign state       = state_q;

endmodule
