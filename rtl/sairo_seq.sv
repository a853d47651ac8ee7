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

  // STATE CODES
  localparam logic [3:0] SETTLE  = 4'd0;
  localparam logic [3:0] BAND    = 4'd1;
  localparam logic [3:0] NEAREST = 4'd2;
  localparam logic [3:0] INTEG   = 4'd3;
  localparam logic [3:0] DIVRST  = 4'd4;
  localparam logic [3:0] ACQUIRE = 4'd5;
  localparam logic [3:0] VERIFY  = 4'd6;
  localparam logic [3:0] LOCKED  = 4'd7;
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

  // Integer part of the word within 8 LSB of a rail (the word is clamped to 1..253)
  localparam logic [7:0] RAIL_LOW  = 8'd9;
  localparam logic [7:0] RAIL_HIGH = 8'd245;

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

  // The result sits in the middle of the last step the search resolved.
  assign integ_final = {integ_kept[7:4], 4'h8};

  assign dist_now  = (cnt > target_band) ? cnt - target_band : target_band - cnt;
  assign dist_last = (last_count_q > target_band) ? last_count_q - target_band
                                                  : target_band - last_count_q;

  // The SAR result is the lower of the two candidates, and it wins a tie.
  assign sar_band = last_fast_q ? band_q : last_band_q;

  // LOCK RULES
  logic near_rail;
  logic hold_fall;
  logic ref_event;
  logic slip;
  logic loss;

  assign near_rail = (word_int <= RAIL_LOW) || (word_int >= RAIL_HIGH);
  assign hold_fall = hold_q && !hold;

  always_comb begin
    if (state_q != VERIFY && state_q != LOCKED)
      run_n = 8'd0;
    else if (bb == bb_last_q && run_q != 8'd0)
      run_n = (run_q == 8'hff) ? run_q : run_q + 8'd1;
    else
      run_n = 8'd1;
  end

  assign slip = (state_q == VERIFY || state_q == LOCKED) && (run_n > lol_run);
  assign loss = slip || ref_event;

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
    acquire_n    = 1'b0;
    want_acquire = 1'b0;
    want_search  = 1'b0;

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
        end else if ({1'b0, tick_q} + 9'd1 >= {1'b0, lock_window}) begin
          state_n = LOCKED;
          lol_n   = 1'b0;
        end else begin
          tick_n = tick_q + 8'd1;
        end
      end

      LOCKED: begin
        if (loss) begin
          lol_n = 1'b1;
          if (hold)
            state_n = HELD;
          else if (near_rail)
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
    if (restart && (state_q != SETTLE || skip))
      want_search = 1'b1;

    if (want_search) begin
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
    end
  end

  // REGISTERED OUTPUTS
  // Every analog control comes straight from a flop, so a decode glitch never reaches
  // the counter's clock gate.
  logic trial_n;
  logic [7:0] read_n;

  assign trial_n = (state_n == BAND || state_n == NEAREST || state_n == INTEG);
  assign read_n  = (state_n == INTEG) ? INTEG_READ : BAND_READ;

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
      fc_en_q      <= trial_n && tick_n >= COUNT_START && tick_n < read_n;
      fc_clr_q     <= !(trial_n && tick_n >= CLEAR_END);
      div_rst_q    <= (state_n == DIVRST);
      force_q      <= (state_n <= DIVRST);
      sw_q         <= n[0] && !trial_n;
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

  always_ff @(posedge divclk) begin
    divclk_rst_meta <= rst_n;
    divclk_rst_n    <= divclk_rst_meta;
  end

  always_ff @(posedge divclk) begin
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
  assign m           = n[4:1];
  assign sw          = sw_q;
  assign fc_en       = fc_en_q;
  assign fc_clr      = fc_clr_q;
  assign div_rst     = div_rst_q;
  assign bias_en     = 1'b1;
  assign force_word  = force_q;
  assign force_int   = integ_q;
  assign lock        = lock_q && !lost && !missing_q;
  assign lol         = lol_q;
  assign ref_missing = missing_q;
  assign state       = state_q;

endmodule
