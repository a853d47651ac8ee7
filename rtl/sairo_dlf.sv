// Digital loop filter with the P-bank mask, its acquisition gear and the integral word.
module sairo_dlf (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bb,             // 1 = divider edge leads
  input  logic        hold,
  input  logic [7:0]  integ_preset,
  input  logic        load,           // word from integ_preset at the coming edge
  input  logic        force_word,
  input  logic [7:0]  force_int,
  input  logic        acquire,
  input  logic        shift_up,       // band up at the coming edge: word down by band_step
  input  logic        shift_down,     // band down at the coming edge: word up by band_step
  input  logic        shifting,       // gear kept on after a band step
  input  logic [7:0]  band_step,      // integral LSB a band
  input  logic        long_run,       // whole P bank for the coming cycle, in lock
  input  logic [6:0]  kp,
  input  logic [9:0]  ki,
  input  logic [1:0]  gear_step,      // whole LSB a cycle
  input  logic [2:0]  gear_changes,
  input  logic [9:0]  gear_limit,
  output logic [6:0]  kpen,
  output logic        gear,
  output logic [19:0] word,           // 8 integer + 12 fraction bits
  output logic [19:0] word_next       // value taken at the coming edge, for the DSM
);

  // The MASH output spans word - 1 to word + 2, so the word stays in [1.0, 254.0) to keep
  // the DAC code inside 0..255 without wrapping.
  localparam logic [19:0] WORD_MIN = {8'd1, 12'h000};
  localparam logic [19:0] WORD_MAX = {8'd253, 12'hfff};

  function automatic logic [19:0] centred(input logic [7:0] whole);
    if (whole < WORD_MIN[19:12])
      return WORD_MIN;
    else if (whole > WORD_MAX[19:12])
      return WORD_MAX;
    else
      return {whole, 12'h800};
  endfunction

  // INTEGRAL PATH
  logic [19:0] step;
  logic [20:0] word_up;
  logic [20:0] floor_down;
  logic [20:0] shift_size;
  logic [20:0] shift_sum;
  logic [20:0] shift_floor;

  assign step        = gear ? {6'd0, gear_step, 12'd0} : {10'd0, ki};
  assign word_up     = {1'b0, word} + {1'b0, step};
  assign floor_down  = {1'b0, WORD_MIN} + {1'b0, step};
  assign shift_size  = {1'b0, band_step, 12'd0};
  assign shift_sum   = {1'b0, word} + shift_size;
  assign shift_floor = {1'b0, WORD_MIN} + shift_size;

  always_comb begin
    if (!rst_n || load)
      word_next = centred(integ_preset);
    else if (force_word)
      word_next = centred(force_int);
    else if (shift_up)
      word_next = ({1'b0, word} < shift_floor) ? WORD_MIN : word - shift_size[19:0];
    else if (shift_down)
      word_next = (shift_sum > {1'b0, WORD_MAX}) ? WORD_MAX : shift_sum[19:0];
    else if (hold)
      word_next = word;
    else if (!bb)
      word_next = (word_up > {1'b0, WORD_MAX}) ? WORD_MAX : word_up[19:0];
    else
      word_next = ({1'b0, word} < floor_down) ? WORD_MIN : word - step;
  end

  always_ff @(posedge clk)
    word <= word_next;

  // ACQUISITION GEAR
  // past[0] is the sample of the previous gear edge, and filled marks the samples taken
  // since the gear started. The first gear edge only primes the history.
  logic [6:0] past;
  logic [6:0] filled;
  logic [9:0] cycles;
  logic [3:0] changes;
  logic [7:0] recent;           // bb and past, newest in bit 0
  logic       period_four;
  logic       closed;
  logic       timeout;
  logic       gear_next;

  // A 1, 1, 0, 0 limit cycle gives at most four changes among the eight samples and never
  // reaches gear_changes at its reset value. It ends the gear as well, once every sample
  // differs from the one two before it (the pattern in any rotation).
  assign recent      = {past, bb};
  assign period_four = filled[6] && ((recent[5:0] ^ recent[7:2]) == 6'h3f);

  always_comb begin
    changes = {3'd0, filled[0] && (bb != past[0])};
    for (int k = 1; k < 7; k++)
      changes = changes + {3'd0, filled[k] && (past[k] != past[k-1])};
  end

  assign closed  = (changes >= {1'b0, gear_changes});
  assign timeout = ({1'b0, cycles} + 11'd1 >= {1'b0, gear_limit});

  always_comb begin
    if (acquire)
      gear_next = 1'b1;
    else if (force_word)
      gear_next = 1'b0;
    else
      gear_next = gear && (shifting || (!closed && !period_four && !timeout));
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      past   <= '0;
      filled <= '0;
      cycles <= '0;
      gear   <= 1'b1;
    end else begin
      if (gear && !acquire) begin
        past   <= {past[5:0], bb};
        filled <= {filled[5:0], 1'b1};
        cycles <= cycles + 1'b1;
      end else begin
        filled <= '0;
        cycles <= '0;
      end
      gear <= gear_next;
    end
  end

  // P-BANK MASK
  // Hold and a forced word park every unit at the bank centre, gear or not.
  always_ff @(posedge clk) begin
    if (hold || force_word)
      kpen <= 7'h00;
    else if (!rst_n || gear_next || long_run)
      kpen <= 7'h7f;
    else
      kpen <= kp;
  end

endmodule
