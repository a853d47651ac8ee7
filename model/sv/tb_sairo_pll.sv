// Example testbench of the SAIRO packaged model: reset, lock at N = 16, STATUS, a new N and relock.
`timescale 1ns/1fs

module tb_sairo_pll;

  import sairo_model_corner::*;

  localparam real REF_PERIOD_NS = 1e9 / FREF_HZ;

  // REGISTER MAP
  localparam logic [2:0] CTRL   = 3'h0;
  localparam logic [2:0] STATUS = 3'h1;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = STATUS;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [7:0]  ph;
  logic        lock;
  logic        lol;
  logic        ref_missing;
  logic        cal_done;
  logic        cal_failed;
  logic        kp_at_ceiling;
  int          failures = 0;

  always #(REF_PERIOD_NS / 2.0) ref_clk = !ref_clk;

  sairo_pll dut (
    .ref_clk, .rst_n,
    .strap_band (6'(BAND_PRESET)), .strap_integ (8'(INTEG_PRESET)), .strap_kp (7'd64),
    .strap_ki (10'd64), .strap_mode (2'd0), .strap_n (5'd16), .strap_skip (1'b0),
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .ph, .lock, .lol, .ref_missing, .cal_done, .cal_failed, .kp_at_ceiling
  );

  // REGISTER ACCESS
  // Port signals change on the falling edge, so the rising edge takes them cleanly.
  task automatic write_register(input logic [2:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    reg_we = 1'b1;
    reg_addr = addr;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] addr, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    @(negedge ref_clk);
    data = reg_rdata;
  endtask

  // OUTPUT FREQUENCY AND PHASE SPACING
  // The frequency is averaged over 64 reference cycles, since the P bank and the modulator
  // move single periods by a few hundred ppm.
  task automatic measure_phases(input int divide);
    real rise[8];
    real start_ns;
    real freq_hz;
    real worst_ps;
    @(posedge ph[0]);
    start_ns = $realtime;
    rise[0] = start_ns;
    for (int k = 1; k < 8; k++) begin
      @(posedge ph[k]);
      rise[k] = $realtime;
    end
    repeat (64 * divide) @(posedge ph[0]);
    freq_hz = 64 * divide / (($realtime - start_ns) * 1e-9);
    worst_ps = 0.0;
    for (int k = 1; k < 8; k++) begin
      real error_ps = ((rise[k] - rise[0]) - k * ($realtime - start_ns) / (64 * divide) / 8.0) * 1e3;
      if (error_ps < 0.0) error_ps = -error_ps;
      if (error_ps > worst_ps) worst_ps = error_ps;
    end
    $display("ph[0] at %.5f GHz (N fref %.5f GHz), largest phase spacing error %.2f ps",
             freq_hz * 1e-9, divide * FREF_HZ * 1e-9, worst_ps);
    if (freq_hz > divide * FREF_HZ * 1.0001 || freq_hz < divide * FREF_HZ * 0.9999 || worst_ps > 0.5)
      failures++;
  endtask

  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  // SEQUENCE
  initial begin
    logic [15:0] status;
    int cycles;

    repeat (3) @(posedge ref_clk);
    @(negedge ref_clk) rst_n = 1'b1;

    wait_lock(3000, cycles);
    $display("lock at N = 16 after %0d reference cycles (%.2f us)", cycles, cycles * REF_PERIOD_NS * 1e-3);
    if (!lock) failures++;
    measure_phases(16);

    // STATUS shows lock a few cycles after the pin
    repeat (4) @(posedge ref_clk);
    read_register(STATUS, status);
    $display("STATUS 0x%04h: lock %0d, lol %0d, state %0d, gear %0d", status, status[0], status[1],
             status[11:8], status[7]);
    if (!status[0] || status[11:8] != 4'd7) failures++;

    // New N, which restarts the band search
    write_register(CTRL, {7'd0, 1'b0, 5'd15, 1'b0, 2'd0});
    @(posedge ref_clk);
    @(posedge ref_clk);
    if (lock) failures++;
    wait_lock(3000, cycles);
    $display("lock at N = 15 after %0d reference cycles", cycles);
    if (!lock) failures++;
    measure_phases(15);

    repeat (4) @(posedge ref_clk);
    read_register(STATUS, status);
    $display("STATUS 0x%04h: lock %0d, lol %0d, state %0d", status, status[0], status[1], status[11:8]);
    if (!status[0]) failures++;

    $display("tb_sairo_pll: %0d failures", failures);
    $finish;
  end

endmodule
