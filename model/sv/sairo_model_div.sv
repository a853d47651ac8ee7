// Divider of SAIRO as a model: prescaler by 2 or 3 and counter by M, so N = 2M + sw, held by div_rst.
`timescale 1ns/1fs

module sairo_model_div
  import sairo_model_corner::*;
(
  input  logic       ck,          // ph[0]
  input  logic [3:0] m,
  input  logic       sw,
  input  logic       div_rst,
  output logic       div,         // to the detector and, as divclk, to the logic
  output logic       pre          // prescaler output, counted by the frequency counter
);

  // Half cycles of ck since the counter was loaded. The output rises on the wrap and falls
  // N half cycles later, and the prescaler gives M edges a period, two cycles apart with
  // the last interval three cycles long when sw is set.
  int  divide = 16;
  int  half = 0;
  bit  loaded = 1'b0;
  logic out = 1'b0;

  initial begin
    div = 1'b0;
    pre = 1'b0;
  end

  always @(out) div <= #(DIV_DELAY_S * 1e9) out;

  // A held divider loads at the first rising ck edge after the release, and its output
  // first rises N cycles later.
  always @(posedge div_rst) begin
    loaded = 1'b0;
    half = 0;
    out = 1'b0;
    pre = 1'b0;
  end

  always @(ck)
    if (div_rst === 1'b0 && (ck === 1'b0 || ck === 1'b1)) begin
      if (!loaded) begin
        if (ck) begin
          loaded = 1'b1;
          half = 0;
          divide = 2 * int'(m) + int'(sw);
        end
      end else begin
        half++;
        if (half == 2 * divide) begin
          half = 0;
          divide = 2 * int'(m) + int'(sw);
          out = 1'b1;
          pre = 1'b1;
        end else begin
          if (half == divide) out = 1'b0;
          if (half % 4 == 0 && half < 4 * (divide / 2)) pre = 1'b1;
          if (half % 4 == 2) pre = 1'b0;
        end
      end
    end

endmodule
