// Ripple counter of SAIRO's prescaler output for the band search and the frequency check, as a model.
`timescale 1ns/1fs

module sairo_model_fcount (
  input  logic       pre,
  input  logic       fc_en,
  input  logic       fc_clr,
  output logic [9:0] cnt
);

  always @(posedge pre or posedge fc_clr)
    if (fc_clr)
      cnt <= 10'd0;
    else if (fc_en)
      cnt <= cnt + 10'd1;

endmodule
