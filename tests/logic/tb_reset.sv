// Reset test of the SAIRO logic for Icarus: every output known after reset, from power-up.
`timescale 1ns/1ps

module reset_unit #(
  parameter int          SET   = 0,
  parameter logic [5:0]  BAND  = 6'd30,
  parameter logic [7:0]  INTEG = 8'd128,
  parameter logic [6:0]  KP    = 7'd20,
  parameter logic [9:0]  KI    = 10'd64,
  parameter logic [1:0]  MODE  = 2'd0,
  parameter logic [4:0]  N     = 5'd16,
  parameter logic        SKIP  = 1'b0
) (
  input  logic       clk,
  input  logic       divclk,
  input  logic       rst_n,
  input  logic       bb,
  input  logic [9:0] cnt,
  input  logic       sample,
  input  int         cycle
);

  logic [15:0] reg_rdata;
  logic [6:0]  kpen;
  logic [5:0]  band;
  logic [14:0] ith;
  logic [3:0]  ibin;
  logic [3:0]  m;
  logic        sw;
  logic        fc_en;
  logic        fc_clr;
  logic        bias_en;
  logic        div_rst;
  logic [6:0]  kp;
  logic [9:0]  ki;
  logic        gear;
  logic [7:0]  code;
  logic [19:0] word;
  logic        kp_at_ceiling;
  logic        cal_failed;
  logic        cal_done;
  logic        lock;
  logic        lol;
  logic        ref_missing;
  logic [3:0]  state;

  sairo_core dut (
    .clk, .rst_n, .bb, .divclk, .cnt,
    .strap_band (BAND), .strap_integ (INTEG), .strap_kp (KP), .strap_ki (KI),
    .strap_mode (MODE), .strap_n (N), .strap_skip (SKIP),
    .reg_we (1'b0), .reg_addr (3'd1), .reg_wdata (16'd0), .reg_rdata,
    .kpen, .band, .ith, .ibin, .m, .sw, .fc_en, .fc_clr, .bias_en, .div_rst, .kp, .ki, .gear,
    .code, .word, .kp_at_ceiling, .cal_failed, .cal_done, .lock, .lol, .ref_missing, .state
  );

  // CHECK
  // XOR reduction gives x for any x or z bit.
  int unknown = 0;
  int samples = 0;

  task automatic look(input string name, input logic value);
    samples++;
    if (value === 1'bx) begin
      unknown++;
      $display("FAIL set %0d, %s unknown at cycle %0d", SET, name, cycle);
    end
  endtask

  always @(posedge sample) begin
    look("reg_rdata", ^reg_rdata);
    look("kpen", ^kpen);
    look("band", ^band);
    look("ith", ^ith);
    look("ibin", ^ibin);
    look("m", ^m);
    look("sw", ^sw);
    look("fc_en", ^fc_en);
    look("fc_clr", ^fc_clr);
    look("bias_en", ^bias_en);
    look("div_rst", ^div_rst);
    look("kp", ^kp);
    look("ki", ^ki);
    look("gear", ^gear);
    look("code", ^code);
    look("word", ^word);
    look("kp_at_ceiling", ^kp_at_ceiling);
    look("cal_failed", ^cal_failed);
    look("cal_done", ^cal_done);
    look("lock", ^lock);
    look("lol", ^lol);
    look("ref_missing", ^ref_missing);
    look("state", ^state);
  end

endmodule

module tb_reset;

  // CLOCKS AND INPUTS
  // The divider runs near 4 GHz / 15 and drifts against the reference.
  logic       clk = 1'b0;
  logic       divclk = 1'b0;
  logic       rst_n = 1'b0;
  logic       bb = 1'b0;
  logic [9:0] cnt = 10'd0;
  logic       sample = 1'b0;
  int         cycle = 0;
  logic [7:0] lfsr = 8'h5b;

  always #2 clk = ~clk;
  always #1.87 divclk = ~divclk;

  always @(negedge clk) begin
    lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
    bb = lfsr[0];
    cnt = cnt + 10'd7;
  end

  // STRAP SETS
  reset_unit #(.SET(0), .BAND(6'd30), .INTEG(8'd128), .KP(7'd20),  .KI(10'd64),   .MODE(2'd0), .N(5'd16), .SKIP(1'b0))
    calibrate (.clk, .divclk, .rst_n, .bb, .cnt, .sample, .cycle);
  reset_unit #(.SET(1), .BAND(6'd17), .INTEG(8'd0),   .KP(7'd127), .KI(10'd1023), .MODE(2'd1), .N(5'd13), .SKIP(1'b1))
    track (.clk, .divclk, .rst_n, .bb, .cnt, .sample, .cycle);
  reset_unit #(.SET(2), .BAND(6'd63), .INTEG(8'd255), .KP(7'd0),   .KI(10'd0),    .MODE(2'd2), .N(5'd12), .SKIP(1'b0))
    hold (.clk, .divclk, .rst_n, .bb, .cnt, .sample, .cycle);
  reset_unit #(.SET(3), .BAND(6'd0),  .INTEG(8'd77),  .KP(7'd64),  .KI(10'd300),  .MODE(2'd3), .N(5'd31), .SKIP(1'b1))
    illegal (.clk, .divclk, .rst_n, .bb, .cnt, .sample, .cycle);
  reset_unit #(.SET(4), .BAND(6'd45), .INTEG(8'd200), .KP(7'd5),   .KI(10'd40),   .MODE(2'd0), .N(5'd15), .SKIP(1'b1))
    skip (.clk, .divclk, .rst_n, .bb, .cnt, .sample, .cycle);

  // The check itself must see an x and a z.
  logic [3:0] unset;
  wire  [3:0] floating;
  int         probe_unknown = 0;

  initial begin
    unset = 4'b01x0;
    #1;
    if (^unset === 1'bx) probe_unknown++;
    if (^floating === 1'bx) probe_unknown++;
    if (^4'b0110 === 1'bx) probe_unknown++;
  end

  // Samples are taken mid-cycle, on the falling edge, at these counts of rising edges after
  // the release; 0 is the last edge in reset.
  int at [9] = '{0, 1, 2, 3, 4, 8, 32, 128, 600};

  initial begin
    int unknown;
    int samples;

    repeat (8) @(posedge clk);
    for (int k = 0; k < 9; k++) begin
      while (cycle < at[k]) begin
        @(posedge clk);
        cycle++;
      end
      @(negedge clk);
      sample = 1'b1;
      #0.5;
      sample = 1'b0;
      if (k == 0) rst_n = 1'b1;
    end

    unknown = calibrate.unknown + track.unknown + hold.unknown + illegal.unknown + skip.unknown;
    samples = calibrate.samples + track.samples + hold.samples + illegal.samples + skip.samples;
    $display("unknown_outputs = %0d", unknown);
    $display("output_samples = %0d", samples);
    $display("probe_unknown = %0d", probe_unknown);
    $finish;
  end

endmodule
