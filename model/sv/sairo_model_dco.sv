// Ring DCO of SAIRO as a real-number model: band, current DAC with its vr lag, P bank, eight phases.
`timescale 1ns/1fs

module sairo_model_dco
  import sairo_model_corner::*;
(
  input  logic        clk,        // reference as the logic sees it; the DAC code is registered on it
  input  logic [5:0]  band,
  input  logic [14:0] ith,
  input  logic [3:0]  ibin,
  input  logic [6:0]  kpen,
  input  logic        bbq,
  output logic [7:0]  ph
);

  // OBSERVATION
  real    freq_hz = 0.0;          // band and DAC, mean of the vr lag over this reference cycle
  real    lagged_hz = 0.0;        // vr lag state at the end of this reference cycle
  real    rate_hz = 0.0;          // with the P bank
  int     code = 0;
  bit     running = 1'b0;
  longint edges = 0;              // phase edges since the start

  // PHASE STATE
  // The phase is kept as eighths of a cycle since the last edge at an anchor time, in
  // seconds as a real, so that the rounding of each delay to the time step never adds up.
  real    anchor_s = 0.0;
  real    anchor_eighths = 0.0;
  real    next_s = 0.0;
  int     index = 0;
  event   retimed;

  initial ph = 8'hf0;             // the ring just before ph[0] rises

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  // An enabled unit moves the divider edge by P_UNIT_S in a reference cycle, later when
  // bbq is set, as in the loop model.
  function automatic real p_factor();
    real units = real'(kpen);
    if (bbq === 1'b1)
      return 1.0 + units * P_UNIT_S * FREF_HZ;
    return 1.0 - units * P_UNIT_S * FREF_HZ;
  endfunction

  // Cycles since the start, for observation
  function automatic real cycles();
    if (!running) return 0.0;
    return (real'(edges - 1) + anchor_eighths + (now_s() - anchor_s) * 8.0 * rate_hz) / 8.0;
  endfunction

  task automatic retime();
    real now = now_s();
    if (running) begin
      anchor_eighths = anchor_eighths + (now - anchor_s) * 8.0 * rate_hz;
      if (anchor_eighths > 1.0) anchor_eighths = 1.0;
      anchor_s = now;
    end
    rate_hz = freq_hz / p_factor();
    next_s = anchor_s + (1.0 - anchor_eighths) / (8.0 * rate_hz);
    -> retimed;
  endtask

  // DAC AND BAND
  // The codes are read one time step after the reference edge, once the logic's flops
  // have taken them. The vr lag is applied as its mean over each reference cycle.
  always @(posedge clk) begin
    real target;
    #1e-6;
    if ((^{band, ith, ibin}) !== 1'bx) begin
      code = 16 * $countones(ith) + int'(ibin);
      target = band_low(int'(band)) + (band_high(int'(band)) - band_low(int'(band))) * code / 255.0;
      if (!running) lagged_hz = target;
      freq_hz = target + (lagged_hz - target) * VR_ALPHA;
      lagged_hz = target + (lagged_hz - target) * VR_BETA;
      if (!running) begin
        anchor_s = now_s();
        anchor_eighths = 1.0;
      end
      retime();
      running = 1'b1;
    end
  end

  // P BANK
  always @(kpen or bbq)
    if (running) retime();

  // PHASES
  // ph[k] rises k eighths of a cycle after ph[0] and ph[k+4] is its complement.
  always begin : ring
    bit due;
    wait (running);
    forever begin
      due = 1'b0;
      fork
        begin
          if (next_s > now_s()) #((next_s - now_s()) * 1e9);
          due = 1'b1;
        end
        @(retimed);
      join_any
      disable fork;
      if (due) begin
        ph[index] = 1'b1;
        ph[(index + 4) % 8] = 1'b0;
        index = (index + 1) % 8;
        edges++;
        anchor_s = next_s;
        anchor_eighths = 0.0;
        next_s = anchor_s + 1.0 / (8.0 * rate_hz);
      end
    end
  end

endmodule
