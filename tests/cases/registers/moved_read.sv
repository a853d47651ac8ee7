// Register block of a test case with two registers and one read-only one.
module tiny_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  strap_gain,
  input  logic        reg_we,
  input  logic [1:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  input  logic        busy,           // conversion running
  input  logic        done,           // conversion finished
  input  logic [3:0]  level,          // level in use; a write sets the preset
  output logic [3:0]  gain,           // amplifier gain
  output logic        fast,           // fast mode
  output logic [3:0]  level_preset,
  output logic        go,             // one cycle, after a write of start
  output logic [5:0]  window,         // cycles a conversion
  output logic [2:0]  hold,           // cycles held after a conversion
  output logic [1:0]  slope           // slope code
);

  localparam logic [1:0] CFG    = 2'h0;
  localparam logic [1:0] FLAGS  = 2'h1;
  localparam logic [1:0] LEVEL  = 2'h2;
  localparam logic [1:0] TIMING = 2'h3;

  localparam logic [7:0] TIMING_RESET = {2'd1, 3'd0, 3'd5};

  // WRITES
  logic [3:0] gain_q;
  logic       fast_q;
  logic [3:0] level_q;
  logic [7:0] timing_q;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      gain_q   <= strap_gain;
      fast_q   <= 1'b0;
      level_q  <= 4'd3;
      timing_q <= TIMING_RESET;
      go       <= 1'b0;
    end else begin
      go <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          CFG: begin
            gain_q <= reg_wdata[3:0];
            fast_q <= reg_wdata[4];
            go     <= reg_wdata[7];  // start: 1 starts a conversion
          end
          LEVEL:  level_q  <= reg_wdata[3:0];
          TIMING: timing_q <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // FIELDS
  logic [7:0] timing;

  assign gain         = rst_n ? gain_q : strap_gain;
  assign fast         = rst_n ? fast_q : 1'b0;
  assign level_preset = rst_n ? level_q : 4'd3;
  assign timing       = rst_n ? timing_q : TIMING_RESET;
  assign window       = {timing[2:0], 3'b111};
  assign hold         = timing[5:3];
  assign slope        = timing[7:6];

  // SYNCHRONISER
  logic done_meta;
  logic done_sync;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      done_meta <= 1'b0;
      done_sync <= 1'b0;
    end else begin
      done_meta <= done;
      done_sync <= done_meta;
    end
  end

  // READS
  // Read data is registered.
  always_ff @(posedge clk) begin
    case (reg_addr)
      CFG:     reg_rdata <= {2'd0, fast, 1'b0, gain};
      FLAGS:   reg_rdata <= {6'd0, done_sync, busy};
      LEVEL:   reg_rdata <= {4'd0, level};
      default: reg_rdata <= timing;
    endcase
  end

endmodule
