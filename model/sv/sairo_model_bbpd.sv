// Bang-bang detector of SAIRO as a model: the divider sampled at the reference edge plus the offset.
`timescale 1ns/1fs

module sairo_model_bbpd
  import sairo_model_corner::*;
(
  input  logic ref_clk,
  input  logic div,
  output logic bbq,               // 1 when the divider edge leads
  output logic bb                 // bbq retimed on the falling reference edge
);

  // A negative offset samples before the reference edge, so the level is read back from
  // the time of the divider's last change.
  real changed_ns = -1.0;

  initial begin
    bbq = 1'b0;
    bb = 1'b0;
  end

  always @(div) changed_ns = $realtime;

  always @(posedge ref_clk) begin
    real  sample_ns;
    logic level;
    sample_ns = $realtime + BBPD_OFFSET_S * 1e9;
    if (BBPD_OFFSET_S > 0.0) begin
      #(BBPD_OFFSET_S * 1e9);
      level = (div === 1'b1);
    end else begin
      level = (div === 1'b1) ^ (changed_ns > sample_ns);
    end
    bbq = level;
  end

  always @(negedge ref_clk) bb <= bbq;

endmodule
