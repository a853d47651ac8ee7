// Comparison bench of the SAIRO packaged model: lock from reset at N = 16 and a reference phase step, traced.
`timescale 1ns/1fs

module tb_compare;

  import sairo_model_corner::*;

  localparam real PERIOD_NS = 1e9 / FREF_HZ;

  int    kp = 64;                 // straps of the gains, the loop model's reset values
  int    ki = 64;
  int    cycles = 1700;           // reference edges after the reset edges
  int    step_after = 1600;       // the reference moves at every edge after this one
  real   step_ps = 10.0;
  string trace_path = "trace.txt";
  int    trace;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] reg_rdata;
  logic [7:0]  ph;
  logic        lock;
  logic        lol;
  logic        ref_missing;
  logic        cal_done;
  logic        cal_failed;
  logic        kp_at_ceiling;

  sairo_pll dut (
    .ref_clk, .rst_n,
    .strap_band (6'(BAND_PRESET)), .strap_integ (8'(INTEG_PRESET)), .strap_kp (7'(kp)),
    .strap_ki (10'(ki)), .strap_mode (2'd0), .strap_n (5'd16), .strap_skip (1'b0),
    .reg_we (1'b0), .reg_addr (3'd1), .reg_wdata (16'd0), .reg_rdata,
    .ph, .lock, .lol, .ref_missing, .cal_done, .cal_failed, .kp_at_ceiling
  );

  // REFERENCE
  // Edge k rises at (k + 2) periods, each time from the start so that no rounding adds up.
  // Edges -1 and 0 are in reset, and edges after step_after come step_ps later.
  int edge_index = -2;

  initial begin
    real rise_ns;
    void'($value$plusargs("kp=%d", kp));
    void'($value$plusargs("ki=%d", ki));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("step_after=%d", step_after));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("trace=%s", trace_path));
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "tb_compare: cannot write %s", trace_path);
    $fwrite(trace, "corner %s band %0d integ %0d kp %0d ki %0d mode 0 n 16 skip 0",
            CORNER, BAND_PRESET, INTEG_PRESET, kp, ki);
    $fdisplay(trace, " period_s %.17g step_after %0d step_s %.17g", 1.0 / FREF_HZ, step_after, step_ps * 1e-12);
    for (int k = -1; k <= cycles; k++) begin
      rise_ns = (k + 2) * PERIOD_NS + ((k > step_after) ? step_ps * 1e-3 : 0.0);
      #(rise_ns - $realtime);
      ref_clk = 1'b1;
      #(PERIOD_NS / 2.0);
      ref_clk = 1'b0;
      if (k == 0) rst_n = 1'b1;
    end
    #(PERIOD_NS / 2.0);
    $fclose(trace);
    $finish;
  end

  // TRACE
  // ref: the edge, its time, what the logic took at it (rst_n, bb, cnt, divider falls since
  // the last edge), the outputs after it, and the DCO's frequency over the cycle, its vr lag
  // state and its cycles since the start. ph0: the first DCO edge after a divider release,
  // with the frequency over that cycle.
  int  falls = 0;
  real release_ns = -1.0;
  bit  release_seen = 1'b0;

  always @(negedge dut.div) falls++;

  always @(posedge ref_clk) begin
    int   falls_taken;
    logic bb_taken;
    logic [9:0] cnt_taken;
    logic rst_taken;
    real  rise_ns;
    edge_index++;
    rise_ns = $realtime;
    falls_taken = falls;
    falls = 0;
    bb_taken = dut.bb;
    cnt_taken = dut.cnt;
    rst_taken = rst_n;
    #2e-6;
    $fdisplay(trace, "ref %0d %.17g %b %b %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.17g %.17g %.17g",
              edge_index, rise_ns * 1e-9, rst_taken, bb_taken, cnt_taken, falls_taken,
              dut.state, dut.lock, dut.band, dut.code, dut.word, dut.kpen, dut.kp, dut.ki,
              dut.gear, dut.div_rst, dut.u_dco.running, dut.u_dco.freq_hz, dut.u_dco.lagged_hz,
              dut.u_dco.cycles());
  end

  always @(posedge dut.div) $fdisplay(trace, "div %.17g", $realtime * 1e-9);

  always @(posedge dut.u_dco.running) $fdisplay(trace, "start %.17g", $realtime * 1e-9);

  always @(posedge ph[0])
    if (release_ns >= 0.0 && !release_seen) begin
      $fdisplay(trace, "ph0 %.17g %.17g", $realtime * 1e-9, dut.u_dco.freq_hz);
      release_seen = 1'b1;
    end

  always @(negedge dut.div_rst)
    if (edge_index >= 0) begin
      release_ns = $realtime;
      release_seen = 1'b0;
      $fdisplay(trace, "release %.17g", release_ns * 1e-9);
    end

endmodule
