// Closed loop of the SAIRO logic around the behavioural analog, recorded edge by edge.
`timescale 1ns/1ps

module tb_record;
  import logic_model::*;

  // REGISTER MAP
  localparam logic [2:0] CTRL    = 3'h0;
  localparam logic [2:0] BAND    = 3'h2;
  localparam logic [2:0] INTEG   = 3'h3;
  localparam logic [2:0] KP      = 3'h4;
  localparam logic [2:0] KI      = 3'h5;
  localparam logic [2:0] STEP    = 3'h6;
  localparam logic [2:0] LOCKCFG = 3'h7;

  localparam logic [15:0] STEP_RESET = {2'd2, 7'd13, 2'd1, 2'd0, 3'd4};
  localparam int RESET_EDGES = 8;

  function automatic logic [15:0] ctrl_word(input logic [1:0] mode, input logic [4:0] n,
                                            input logic skip, input logic start);
    return 16'({skip, n, start, mode});
  endfunction

  // CORE AND ANALOG
  logic        clk;
  logic        rst_n = 1'b0;
  logic        bb_analog;
  logic        bb;
  logic        divclk;
  logic [9:0]  cnt;
  logic [5:0]  strap_band = 6'd0;
  logic [7:0]  strap_integ = 8'd128;
  logic [6:0]  strap_kp = 7'd20;
  logic [9:0]  strap_ki = 10'd64;
  logic [1:0]  strap_mode = 2'd0;
  logic [4:0]  strap_n = 5'd16;
  logic        strap_skip = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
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
    .clk, .rst_n, .bb, .divclk, .cnt, .strap_band, .strap_integ, .strap_kp, .strap_ki,
    .strap_mode, .strap_n, .strap_skip, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .kpen, .band, .ith, .ibin, .m, .sw, .fc_en, .fc_clr, .bias_en, .div_rst, .kp, .ki, .gear,
    .code, .word, .kp_at_ceiling, .cal_failed, .cal_done, .lock, .lol, .ref_missing, .state
  );

  // The wrapper runs beside the core on the same inputs, with its register port tied off.
  logic [52:0] din;
  logic [60:0] dout;

  assign din = {strap_skip, divclk, strap_n, strap_mode, strap_ki, strap_kp, strap_integ,
                strap_band, cnt, bb, rst_n, clk};

  sairo_cosim wrap (.din, .dout);

  logic_analog analog (
    .clk, .bb (bb_analog), .divclk, .cnt, .kpen, .band, .ith, .ibin, .m, .sw, .fc_en, .fc_clr,
    .div_rst, .bias_en
  );

  logic        acquire;
  assign acquire = dut.acquire;

  // BB PATTERN
  // A fixed pattern replaces the detector while pattern_length is nonzero. It changes on
  // the falling edge, as the retimed detector output does.
  int         pattern_length = 0;
  logic [7:0] pattern = 8'h00;
  int         pattern_index = 0;
  logic       pattern_bit = 1'b0;

  assign bb = (pattern_length != 0) ? pattern_bit : bb_analog;

  always @(negedge clk) begin
    if (pattern_length != 0) begin
      pattern_bit = pattern[pattern_index % pattern_length];
      pattern_index++;
    end
  end

  // RECORD
  // One line per rising edge with rst_n high: the inputs that edge took, the number of
  // falling divider edges since the edge before, then the outputs it left. The outputs are
  // read 1 ps after the edge, and a divider edge inside that picosecond or at the reference
  // edge itself stops the run, because the model could not place it.
  int      fd;
  longint  falls = 0;
  longint  falls_before = 0;
  realtime last_fall = -1.0;
  longint  line = 0;
  int      reset_count = 0;

  always @(negedge divclk) begin
    falls++;
    last_fall = $realtime;
  end

  always @(posedge clk) begin
    realtime edge_time;
    longint  falls_at_edge;
    logic    bb_taken;
    logic [9:0] cnt_taken;
    logic    we_taken;
    logic [2:0] addr_taken;
    logic [15:0] data_taken;
    bit      record_taken;
    edge_time = $realtime;
    record_taken = rst_n;
    falls_at_edge = falls;
    bb_taken = bb;
    cnt_taken = cnt;
    we_taken = reg_we;
    addr_taken = reg_addr;
    data_taken = reg_wdata;
    #0.001;
    if (last_fall == edge_time || falls != falls_at_edge) begin
      $display("record: divider edge within 1 ps of the reference edge at %0t", edge_time);
      $fatal(1);
    end
    if (record_taken) begin
      $fwrite(fd, "%0d %0d %0d %0d %0d %0d %0d", line, bb_taken, cnt_taken,
              falls_at_edge - falls_before, we_taken, addr_taken, data_taken);
      $fwrite(fd, " %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", kpen, band, ith,
              ibin, m, sw, fc_en, fc_clr, bias_en, ki, gear, div_rst, lock, word[19:12]);
      $fwrite(fd, " %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", kp, code, state, lol, ref_missing,
              cal_done, cal_failed, reg_rdata, dout);
      line++;
    end
    falls_before = falls_at_edge;
  end

  // NOISE SEED
  // The replay cannot place a divider edge that falls on a reference edge, so the run stops
  // at one. This seed gives a run without one, and a change to the loop's course can call
  // for another.
  initial analog.seed = 64'h5a17_0c0f_fee1_2029;

  // RESET
  // Released by the last edge that samples it low, so every divider edge after that edge
  // sees it high.
  always @(posedge clk) begin
    if (reset_count == RESET_EDGES - 1) rst_n <= 1'b1;
    reset_count <= reset_count + 1;
  end

  // DRIVERS
  // Between writes the read address steps through the map, so every edge reads something.
  task automatic cycles(input int count);
    repeat (count) begin
      @(negedge clk);
      reg_addr = reg_addr + 3'd1;
    end
  endtask

  task automatic write_reg(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic wait_for(input string what, input int limit, ref logic flag, input logic value);
    int took = 0;
    while (flag !== value && took < limit) begin
      cycles(1);
      took++;
    end
    if (flag === value)
      $display("record: %s after %0d cycles", what, took);
    else
      $display("record: %s not reached in %0d cycles", what, took);
  endtask

  // Ramps the DCO's frequency a cycle at a time until the band has moved by the given
  // number of steps or lock is lost, and leaves it there.
  task automatic drift(input real ghz_per_cycle, input int steps, input int limit);
    int band_start = int'(band);
    int took = 0;
    while (int'(band) - band_start != steps && lock && took < limit) begin
      analog.f_offset = analog.f_offset + ghz_per_cycle;
      cycles(1);
      took++;
    end
    $display("record: drift of %0.0f kHz a cycle, band %0d to %0d in %0d cycles, lock %0d",
             ghz_per_cycle * 1e6, band_start, band, took, lock);
  endtask

  // SEQUENCE
  initial begin
    string path;
    if (!$value$plusargs("record=%s", path)) path = "record.txt";
    fd = $fopen(path, "w");
    if (fd == 0) begin
      $display("record: cannot open %s", path);
      $fatal(1);
    end
    $fwrite(fd, "# straps band=%0d integ=%0d kp=%0d ki=%0d mode=%0d n=%0d skip=%0d\n", strap_band,
            strap_integ, strap_kp, strap_ki, strap_mode, strap_n, strap_skip);
    $fwrite(fd, "# cycle bb cnt divclk we addr wdata kpen band ith ibin m sw fc_en fc_clr bias_en");
    $fwrite(fd, " ki gear div_rst lock word kp code state lol ref_missing cal_done cal_failed");
    $fwrite(fd, " rdata dout\n");

    wait (rst_n);
    if (falls < 3) begin
      $display("record: %0d divider edges in reset, the detector is not reset", falls);
      $fatal(1);
    end

    // band search, integral search, divider reset, gear, lock and PICO
    wait_for("lock from reset", 1500, lock, 1'b1);
    cycles(2000);

    // a kp preset above the ceiling, kept through the searches, gear and pull-in after a
    // start, then walked down to the ceiling by PICO
    write_reg(KP, 16'd64);
    write_reg(CTRL, ctrl_word(2'd0, 5'd16, 1'b0, 1'b1));
    wait_for("lock cleared by the start", 20, lock, 1'b0);
    wait_for("lock with kp above the ceiling", 1500, lock, 1'b1);
    cycles(4000);
    $display("record: kp %0d after a preset of 64 under the reset ceiling", kp);

    // a new N restarts band search
    write_reg(STEP, STEP_RESET | 16'd2);
    write_reg(LOCKCFG, 16'hf074);
    write_reg(CTRL, ctrl_word(2'd0, 5'd14, 1'b0, 1'b0));
    wait_for("lock cleared by the new N", 20, lock, 1'b0);
    wait_for("lock at N = 14", 1500, lock, 1'b1);
    cycles(300);
    write_reg(CTRL, ctrl_word(2'd0, 5'd11, 1'b0, 1'b0));
    cycles(20);

    // track, gains from the registers, hold with a frequency error, and back
    write_reg(CTRL, ctrl_word(2'd1, 5'd14, 1'b0, 1'b0));
    cycles(300);
    write_reg(KP, 16'd30);
    write_reg(KI, 16'd100);
    cycles(300);
    write_reg(CTRL, ctrl_word(2'd2, 5'd14, 1'b0, 1'b0));
    analog.f_offset = 0.001;
    wait_for("loss of lock in hold", 600, lol, 1'b1);
    cycles(100);
    write_reg(CTRL, ctrl_word(2'd0, 5'd14, 1'b0, 1'b0));
    wait_for("lock after hold", 1500, lock, 1'b1);
    cycles(300);

    // frequency jumps, one the gear removes and one that needs a band search
    analog.f_offset = analog.f_offset + 0.012;
    wait_for("loss of lock after 12 MHz", 600, lol, 1'b1);
    wait_for("lock after 12 MHz", 1500, lock, 1'b1);
    cycles(200);
    analog.f_offset = analog.f_offset - 0.08;
    wait_for("loss of lock after -80 MHz", 600, lol, 1'b1);
    wait_for("lock after -80 MHz", 2000, lock, 1'b1);
    cycles(200);

    // a 1, 1, 0, 0 limit cycle closes the gear at its eighth sample after a start
    write_reg(CTRL, ctrl_word(2'd0, 5'd14, 1'b0, 1'b1));
    wait_for("lock cleared by the start", 20, lock, 1'b0);
    wait_for("acquire after the searches", 1500, acquire, 1'b1);
    wait_for("gear on", 4, gear, 1'b1);
    pattern = 8'b0011_0011;
    pattern_index = 0;
    pattern_length = 4;
    wait_for("gear closed by the 1, 1, 0, 0 cycle", 40, gear, 1'b0);
    cycles(8);
    pattern_length = 0;
    wait_for("lock after the 1, 1, 0, 0 cycle", 1500, lock, 1'b1);
    cycles(200);

    // PICO pushed into the kp floor by alternating bb, fast rates
    write_reg(STEP, STEP_RESET & ~16'h7);
    pattern = 8'b0101_0101;
    pattern_index = 0;
    pattern_length = 2;
    wait_for("calibration failed at the kp floor", 6000, cal_failed, 1'b1);
    cycles(20);
    pattern_length = 0;
    write_reg(STEP, STEP_RESET);

    // skip start from written presets
    write_reg(BAND, 16'(band) | 16'(115 << 8));
    write_reg(INTEG, 16'(word[19:12]));
    write_reg(CTRL, ctrl_word(2'd0, 5'd14, 1'b1, 1'b1));
    wait_for("lock cleared by the start", 20, lock, 1'b0);
    wait_for("lock from the presets", 1500, lock, 1'b1);
    cycles(300);

    // PICO pushed into the ki floor, period 4 gives lag-2 products of -1
    write_reg(STEP, STEP_RESET & ~16'h7);
    write_reg(KI, 16'd3);
    pattern = 8'b0011_0011;
    pattern_index = 0;
    pattern_length = 4;
    wait_for("calibration failed at the ki floor", 6000, cal_failed, 1'b1);
    cycles(20);
    pattern_length = 0;
    write_reg(STEP, STEP_RESET);
    write_reg(CTRL, ctrl_word(2'd0, 5'd16, 1'b0, 1'b1));
    wait_for("lock cleared by the start", 20, lock, 1'b0);
    wait_for("lock at N = 16", 1500, lock, 1'b1);
    cycles(300);
    write_reg(CTRL, ctrl_word(2'd3, 5'd16, 1'b0, 1'b0));
    cycles(200);
    write_reg(CTRL, ctrl_word(2'd0, 5'd16, 1'b0, 1'b0));

    // missing reference
    @(negedge clk);
    analog.ref_run = 1'b0;
    #(T_REF * 100);
    analog.ref_run = 1'b1;
    wait_for("missing reference flagged", 20, ref_missing, 1'b1);
    wait_for("lock after the reference came back", 1500, lock, 1'b1);
    cycles(300);

    // drift in track: the band steps near each rail, and with a band step of 0 it cannot
    write_reg(CTRL, ctrl_word(2'd1, 5'd16, 1'b0, 1'b0));
    write_reg(KI, 16'd400);
    drift(-20e-6, 2, 8000);
    drift(20e-6, -2, 12000);
    write_reg(BAND, 16'(band));
    drift(20e-6, -1, 8000);
    wait_for("lock after the drift", 2000, lock, 1'b1);
    write_reg(BAND, 16'(band) | 16'(115 << 8));
    write_reg(CTRL, ctrl_word(2'd0, 5'd16, 1'b0, 1'b0));
    cycles(300);

    // PICO to calibration done
    wait_for("calibration done", 70000, cal_done, 1'b1);
    cycles(100);

    $fclose(fd);
    $display("record: %0d edges", line);
    $finish;
  end

  initial begin
    #(T_REF * 400000);
    $display("record: time limit");
    $fatal(1);
  end

endmodule
