// Port list for the output-list tests of the reset bench.
module sample_core (
  input  logic        clk,
  input  logic [2:0]  reg_addr,
  output logic [15:0] reg_rdata,
  output logic        lock,          // observation
  output logic [3:0]  state
);
endmodule
