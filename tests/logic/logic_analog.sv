// Behavioural analog of SAIRO for the logic bench, stepped once a reference cycle.
`timescale 1ns/1ps

package logic_model;

  // MODEL NUMBERS
  // Times in ns and frequencies in GHz. Gains are the dco bench's at tt (schematic, one
  // sign-off run); the noise is that of the sign-only loop check of the architecture.
  localparam real T_REF      = 4.0;       // 250 MHz reference
  localparam real F_BAND0    = 2.29;      // band 0 with the integral DAC at zero (2.288 GHz)
  localparam real F_BAND     = 0.0557;    // band step near 4 GHz
  localparam real F_LSB      = 0.49e-3;   // integral DAC LSB near 4 GHz
  localparam real P_UNIT     = 3.9e-6;    // one enabled unit either side of centre: 7.8 ppm swing, half the static 15.6 ppm with vr free
  localparam real RING_SIGMA = 0.31e-3;   // white FM of the ring, ns a reference cycle
  localparam real DET_SIGMA  = 0.05e-3;   // reference and detector noise, ns
  localparam real SWITCH     = 0.06;      // reference edge to bbq and to the switched codes (58 ps, loop bench)
  localparam real DIV_START  = 0.04;      // div_rst release to the counter's first DCO cycle (assumed)
  localparam real CLK_TO_Q   = 0.03;      // a kit flop's clock-to-output, as the d_cosim delay of the loop bench

endpackage

module logic_analog
  import logic_model::*;
(
  output logic        clk,        // reference as the logic sees it
  output logic        bb,         // BBPD decision, retimed on the falling edge
  output logic        divclk,
  output logic [9:0]  cnt,
  input  logic [6:0]  kpen,
  input  logic [5:0]  band,
  input  logic [14:0] ith,
  input  logic [3:0]  ibin,
  input  logic [3:0]  m,
  input  logic        sw,
  input  logic        fc_en,
  input  logic        fc_clr,
  input  logic        div_rst,
  input  logic        bias_en
);

  // SETTINGS
  // Cases change these between runs; the reset values are the normal loop.
  logic        ref_run = 1'b1;
  real         ring_sigma = RING_SIGMA;
  real         det_sigma = DET_SIGMA;
  real         p_sign = 1.0;              // -1 gives the P path the wrong sign
  real         f_offset = 0.0;            // frequency jump, GHz
  longint unsigned seed = 64'h5a17_0c0f_fee1_2024;

  // OBSERVATION
  real         error_ns;                  // divider edge less reference edge at the last edge
  real         f_ghz;                     // DCO frequency over the last cycle, noise left out
  real         f_center_ghz;              // the same with the P bank at its centre
  int          divide;                    // N seen by the model
  int          bad_codes = 0;             // edges with a DAC thermometer that is not one
  longint      ticks = 0;                 // reference cycles since time zero, running or not

  // RANDOM NUMBERS
  function automatic real uniform();
    seed ^= seed >> 12;
    seed ^= seed << 25;
    seed ^= seed >> 27;
    return (real'((seed * 64'h2545_f491_4f6c_dd1d) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // DCO
  function automatic int dac_code();
    int units = $countones(ith);
    if (ith != 15'((32'd1 << units) - 1)) bad_codes++;
    return 16 * units + int'(ibin);
  endfunction

  // DIVIDER STATE
  // phase counts DCO cycles since the divider's last rising edge, and div is high for the
  // first half of its period. prescale is the prescaler's phase in its own cycles.
  real  phase = 0.0;
  real  prescale = 0.0;
  int   count = 0;
  logic bbq = 1'b0;

  initial begin
    clk = 1'b0;
    bb = 1'b0;
    divclk = 1'b0;
    cnt = 10'd0;
  end

  // REFERENCE CYCLE
  // One pass runs from the switching point after a reference edge to the same point after
  // the next, so the codes read at its start hold over the whole pass. The logic's clock
  // edges come CLK_TO_Q after the BBPD's.
  localparam real FALL   = T_REF / 2.0 - SWITCH + CLK_TO_Q;
  localparam real SAMPLE = T_REF - SWITCH;
  localparam real RISE   = T_REF - SWITCH + CLK_TO_Q;

  always begin : cycle
    real  start;
    real  rate;
    real  half;
    real  t;
    real  next_toggle;
    real  step;
    real  advance;
    bit   fallen;
    bit   sampled;
    bit   risen;
    bit   running;
    bit   clear;
    bit   enable;
    bit   held;

    start = $realtime;
    divide = 2 * int'(m) + int'(sw);
    if (divide < 2) divide = 2;
    half = divide / 2.0;
    if (phase >= divide) phase = phase - divide * $floor(phase / divide);

    if (bias_en) begin
      f_center_ghz = F_BAND0 + F_BAND * real'(band) + F_LSB * real'(dac_code()) + f_offset;
      f_ghz = f_center_ghz * (1.0 - p_sign * P_UNIT * real'(kpen) * (bbq ? 1.0 : -1.0));
    end else begin
      f_center_ghz = 0.0;
      f_ghz = 0.0;
    end
    rate = f_ghz * (1.0 + ring_sigma * gauss() / T_REF);
    clear = fc_clr;
    enable = fc_en;
    if (clear) count = 0;

    held = div_rst;
    if (held) begin
      phase = -(DIV_START * f_ghz + uniform());
      prescale = 0.0;
      divclk = 1'b0;
    end

    // Events up to the next switching point
    t = 0.0;
    fallen = 1'b0;
    sampled = 1'b0;
    risen = 1'b0;
    running = ref_run;
    while (t < T_REF) begin
      if (held || rate <= 0.0)
        next_toggle = T_REF;
      else if (phase < 0.0)
        next_toggle = t + (0.0 - phase) / rate;
      else if (phase < half)
        next_toggle = t + (half - phase) / rate;
      else
        next_toggle = t + (divide - phase) / rate;
      step = T_REF;
      if (next_toggle < step) step = next_toggle;
      if (!fallen && FALL < step) step = FALL;
      if (!sampled && SAMPLE < step) step = SAMPLE;
      if (!risen && RISE < step) step = RISE;

      if (start + step > $realtime) #(start + step - $realtime);
      if (!held && rate > 0.0) begin
        advance = (step - t) * rate;
        if (enable && !clear)
          count += int'($floor(prescale + advance * real'(m) / divide));
        prescale = prescale + advance * real'(m) / divide;
        prescale = prescale - $floor(prescale);
        phase = phase + advance;
      end
      t = step;

      if (step == next_toggle && step < T_REF) begin
        if (phase > half - 1e-9 && phase < half + 1e-9) begin
          phase = half;
          divclk = 1'b0;
        end else begin
          phase = 0.0;
          divclk = 1'b1;
        end
      end

      // bb is retimed on the falling edge
      if (!fallen && step == FALL) begin
        fallen = 1'b1;
        if (running) begin
          clk = 1'b0;
          bb = bbq;
        end
      end

      if (!sampled && step == SAMPLE) begin
        sampled = 1'b1;
        ticks++;
        running = ref_run;
        if (running) begin
          if (f_ghz > 0.0) begin
            error_ns = (phase < half) ? -phase / f_ghz : (divide - phase) / f_ghz;
            bbq = (error_ns + det_sigma * gauss()) < 0.0;
          end else begin
            bbq = phase >= 0.0 && phase < half;
          end
        end
      end

      // The ripple count as the logic reads it
      if (!risen && step == RISE) begin
        risen = 1'b1;
        cnt = 10'(count);
        if (running) clk = 1'b1;
      end
    end
  end

endmodule
