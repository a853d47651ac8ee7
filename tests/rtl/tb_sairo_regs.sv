// Register block held to the generated register map, field by field, through its port.
`timescale 1ns/1ps

module tb_sairo_regs;

  localparam int RW = 0;
  localparam int R  = 1;
  localparam int W0 = 2;
  localparam int RP = 3;

  // PORTS
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [5:0]  strap_band;
  logic [7:0]  strap_integ;
  logic [6:0]  strap_kp;
  logic [9:0]  strap_ki;
  logic [1:0]  strap_mode;
  logic [4:0]  strap_n;
  logic        strap_skip;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic        lock;
  logic        lol;
  logic        ref_missing;
  logic        cal_done;
  logic        cal_failed;
  logic        kp_at_ceiling;
  logic        gear;
  logic [3:0]  state;
  logic [5:0]  band;
  logic [7:0]  word_int;
  logic [6:0]  kp;
  logic [9:0]  ki;
  logic [1:0]  mode;
  logic [4:0]  n;
  logic        skip;
  logic        restart;
  logic [5:0]  band_preset;
  logic [7:0]  band_step;
  logic [7:0]  integ_preset;
  logic [6:0]  kp_preset;
  logic [9:0]  ki_preset;
  logic        kp_load;
  logic        ki_load;
  logic [2:0]  kp_rate;
  logic [1:0]  ki_rate;
  logic [1:0]  gear_step;
  logic [6:0]  kp_ceiling;
  logic [1:0]  ki_ratio;
  logic [7:0]  lock_window;
  logic [7:0]  lol_run;
  logic [2:0]  gear_changes;
  logic [9:0]  gear_limit;

  sairo_regs dut (.*);

  always #2 clk = ~clk;

  // RESET WIRES
  // Known answers for the reset values that the map names by wire
  logic [4:0] strap_n_legal;
  logic       strap_n_bad;

  assign strap_n_bad   = (strap_n < 5'd12) || (strap_n > 5'd16);
  assign strap_n_legal = (strap_n < 5'd12) ? 5'd12 : (strap_n > 5'd16) ? 5'd16 : strap_n;

  `include "fields.svh"

  // CHECKS
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // FIELD TABLE
  string       names [FIELD_COUNT];
  string       sources [FIELD_COUNT];
  logic [2:0]  addresses [FIELD_COUNT];
  int          his [FIELD_COUNT];
  int          los [FIELD_COUNT];
  int          accesses [FIELD_COUNT];
  int          latencies [FIELD_COUNT];
  logic [15:0] held [FIELD_COUNT];       // RW value, preset, or a register's own R value
  int          ctrl_n = -1;
  int          refused = -1;

  function automatic logic [15:0] mask(input int i);
    return 16'((32'd1 << (his[i] - los[i] + 1)) - 1);
  endfunction

  task automatic load_table;
    string      name;
    string      source;
    logic [2:0] address;
    int         hi;
    int         lo;
    int         access;
    int         latency;
    // Icarus does not take array elements as task outputs.
    for (int i = 0; i < FIELD_COUNT; i++) begin
      field_info(i, name, address, source, hi, lo, access, latency);
      names[i] = name;
      sources[i] = source;
      addresses[i] = address;
      his[i] = hi;
      los[i] = lo;
      accesses[i] = access;
      latencies[i] = latency;
      if (names[i] == "CTRL.n") ctrl_n = i;
      if (names[i] == "STATUS.n_refused") refused = i;
    end
    check(ctrl_n >= 0 && refused >= 0, "the map has CTRL.n and STATUS.n_refused");
    for (int address = 0; address < 8; address++) begin
      int count = 0;
      for (int i = 0; i < FIELD_COUNT; i++)
        if (addresses[i] == 3'(address)) count++;
      check(count > 0, $sformatf("the map has a field at address %0d", address));
    end
  endtask

  // An R field without a live source is a register of the block (n_refused).
  function automatic bit own_register(input int i);
    return accesses[i] == R && field_live(i) === 16'hxxxx;
  endfunction

  // Expected read of one address from the table, the inputs and the held values
  function automatic logic [15:0] expected(input logic [2:0] address);
    logic [15:0] word = 16'd0;
    logic [15:0] value;
    for (int i = 0; i < FIELD_COUNT; i++) begin
      if (addresses[i] != address) continue;
      case (accesses[i])
        RW: value = held[i];
        W0: value = 16'd0;
        RP: value = field_live(i);
        default: value = own_register(i) ? held[i] : field_live(i);
      endcase
      word |= (value & mask(i)) << los[i];
    end
    return word;
  endfunction

  // While reset is held every field with a reset value shows it.
  function automatic logic [15:0] expected_in_reset(input logic [2:0] address);
    logic [15:0] word = expected(address);
    logic [16:0] reset;
    for (int i = 0; i < FIELD_COUNT; i++) begin
      reset = field_reset(i);
      if (addresses[i] != address || !reset[16] || accesses[i] == RP) continue;
      word = (word & ~(mask(i) << los[i])) | ((reset[15:0] & mask(i)) << los[i]);
    end
    return word;
  endfunction

  // LIVE INPUTS
  // Icarus compares strings in an if but not in a case.
  task automatic drive_live(input string source, input logic [15:0] value);
    if (source == "lock")               lock = value[0];
    else if (source == "lol")           lol = value[0];
    else if (source == "ref_missing")   ref_missing = value[0];
    else if (source == "cal_done")      cal_done = value[0];
    else if (source == "cal_failed")    cal_failed = value[0];
    else if (source == "kp_at_ceiling") kp_at_ceiling = value[0];
    else if (source == "gear")          gear = value[0];
    else if (source == "state")         state = value[3:0];
    else if (source == "band")          band = value[5:0];
    else if (source == "word_int")      word_int = value[7:0];
    else if (source == "kp")            kp = value[6:0];
    else if (source == "ki")            ki = value[9:0];
    else $fatal(1, "no input %s", source);
  endtask

  task automatic drive_all_live(input logic [31:0] seed);
    logic [31:0] state_word = seed;
    for (int i = 0; i < FIELD_COUNT; i++) begin
      if ((accesses[i] == R || accesses[i] == RP) && !own_register(i)) begin
        state_word = state_word * 32'd1103515245 + 32'd12345;
        drive_live(sources[i], state_word[23:8]);
      end
    end
  endtask

  // PORT
  // Inputs change after the falling edge and outputs are sampled 0.5 ns after the rising one.
  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #0.5;
  endtask

  task automatic read_reg(input logic [2:0] address, output logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    @(posedge clk);
    #0.5;
    data = reg_rdata;
  endtask

  // A write as the map gives it, the CTRL refusal rule included
  task automatic write_reg(input logic [2:0] address, input logic [15:0] data);
    logic       taken;
    logic       restart_due;
    logic [4:0] n_new;
    taken = 1'b1;
    restart_due = 1'b0;
    if (address == addresses[ctrl_n]) begin
      n_new = 5'((data >> los[ctrl_n]) & mask(ctrl_n));
      taken = (n_new >= 5'd12) && (n_new <= 5'd16);
      held[refused] = {15'd0, !taken};
    end
    for (int i = 0; i < FIELD_COUNT; i++) begin
      if (addresses[i] != address || !taken) continue;
      if (accesses[i] == W0 && ((data >> los[i]) & mask(i)) != 0) restart_due = 1'b1;
      if (accesses[i] == RW || accesses[i] == RP)
        held[i] = (data >> los[i]) & mask(i);
    end
    if (address == addresses[ctrl_n] && taken && n_new != n) restart_due = 1'b1;
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(posedge clk);
    #0.5;
    reg_we = 1'b0;
    check(restart === restart_due,
          $sformatf("restart %b after a write of %h to %0d", restart, data, address));
  endtask

  task automatic check_all(input string when);
    logic [15:0] data;
    logic [15:0] want;
    for (int address = 0; address < 8; address++) begin
      read_reg(3'(address), data);
      want = expected(3'(address));
      check(^want !== 1'bx && data === want,
            $sformatf("%s: address %0d reads %h, map gives %h", when, address, data, want));
    end
    for (int i = 0; i < FIELD_COUNT; i++) begin
      if (accesses[i] == RP)
        check(field_preset(i) === held[i],
              $sformatf("%s: %s preset %h, written %h", when, names[i], field_preset(i), held[i]));
    end
  endtask

  // STRAP SETS
  task automatic start(input logic [5:0] band_strap, input logic [7:0] integ_strap,
                       input logic [6:0] kp_strap, input logic [9:0] ki_strap,
                       input logic [1:0] mode_strap, input logic [4:0] n_strap,
                       input logic skip_strap, input logic [31:0] seed);
    logic [15:0] data;
    logic [15:0] want;
    logic [16:0] reset;
    string       when;
    when = $sformatf("straps %0d/%0d/%0d/%0d/%0d/%0d/%0d", band_strap, integ_strap, kp_strap,
                     ki_strap, mode_strap, n_strap, skip_strap);
    @(negedge clk);
    rst_n = 1'b0;
    strap_band = band_strap;
    strap_integ = integ_strap;
    strap_kp = kp_strap;
    strap_ki = ki_strap;
    strap_mode = mode_strap;
    strap_n = n_strap;
    strap_skip = skip_strap;
    drive_all_live(seed);
    // Every synchronised flag is set while reset is held, so its reset value shows.
    for (int i = 0; i < FIELD_COUNT; i++)
      if (latencies[i] > 1) drive_live(sources[i], 16'hffff);
    edges(3);
    for (int i = 0; i < FIELD_COUNT; i++) begin
      reset = field_reset(i);
      held[i] = 16'd0;
      if (reset[16]) held[i] = reset[15:0];
    end

    // IN RESET
    for (int address = 0; address < 8; address++) begin
      read_reg(3'(address), data);
      want = expected_in_reset(3'(address));
      check(^want !== 1'bx && data === want,
            $sformatf("%s in reset: address %0d reads %h, map gives %h", when, address, data, want));
    end
    for (int i = 0; i < FIELD_COUNT; i++) begin
      if (accesses[i] == RP)
        check(field_preset(i) === held[i],
              $sformatf("%s in reset: %s preset %h, reset %h", when, names[i], field_preset(i),
                        held[i]));
    end

    @(negedge clk);
    rst_n = 1'b1;
    edges(3);
    check_all({when, ", after reset"});
  endtask

  // READ LATENCY
  // The address reaches reg_rdata at the next edge and a source change after the field's
  // latency in edges.
  task automatic latency_case;
    logic [15:0] earlier;
    logic [15:0] latest;
    int          seen;
    for (int address = 0; address < 8; address++) begin
      read_reg(3'(address), earlier);
      @(negedge clk);
      reg_addr = 3'((address + 1) % 8);
      #1.9;
      check(reg_rdata === earlier, $sformatf("address %0d still read before the edge", address));
      @(posedge clk);
      #0.5;
      check(reg_rdata === expected(3'((address + 1) % 8)),
            $sformatf("address %0d read one edge after it is set", (address + 1) % 8));
    end
    for (int i = 0; i < FIELD_COUNT; i++) begin
      if (accesses[i] != R || own_register(i)) continue;
      read_reg(addresses[i], earlier);
      edges(4);
      @(negedge clk);
      drive_live(sources[i], ~field_live(i));
      seen = 0;
      for (int k = 1; k <= 5 && seen == 0; k++) begin
        edges(1);
        latest = reg_rdata;
        if (((latest >> los[i]) & mask(i)) === (field_live(i) & mask(i))) seen = k;
      end
      check(seen == latencies[i],
            $sformatf("%s shows a change after %0d edges, map gives %0d", names[i], seen,
                      latencies[i]));
    end
  endtask

  // WALKING PATTERNS
  // A walking one, a walking zero and a legal CTRL word with one bit flipped, at every
  // address, with every address read back after each write and the inputs moved between.
  task automatic walk(input logic [31:0] seed);
    logic [15:0] patterns [3];
    int          count = 0;
    for (int address = 0; address < 8; address++) begin
      for (int bit_index = 0; bit_index < 16; bit_index++) begin
        patterns[0] = 16'd1 << bit_index;
        patterns[1] = ~(16'd1 << bit_index);
        patterns[2] = 16'h0168 ^ (16'd1 << bit_index);
        foreach (patterns[p]) begin
          @(negedge clk);
          drive_all_live(seed + 32'(count));
          count++;
          write_reg(3'(address), patterns[p]);
          edges(3);
          check_all($sformatf("after %h to address %0d", patterns[p], address));
        end
      end
    end
  endtask

  initial begin
    load_table;

    start(6'h2a, 8'h5c, 7'd37, 10'd300, 2'd1, 5'd14, 1'b1, 32'd11);
    latency_case;
    walk(32'd1000);

    start(6'h15, 8'ha3, 7'd90, 10'd5, 2'd2, 5'd9, 1'b0, 32'd77);
    latency_case;
    walk(32'd5000);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
