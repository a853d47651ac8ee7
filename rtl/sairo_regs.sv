// Register block of SAIRO, with the straps as reset values of the presets.
module sairo_regs (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [5:0]  strap_band,
  input  logic [7:0]  strap_integ,
  input  logic [6:0]  strap_kp,
  input  logic [9:0]  strap_ki,
  input  logic [1:0]  strap_mode,
  input  logic [4:0]  strap_n,
  input  logic        strap_skip,

  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  input  logic        lock,           // loop locked, as on the lock pin
  input  logic        lol,            // lock lost and not regained
  input  logic        ref_missing,    // reference stopped, as on the ref_missing pin
  input  logic        cal_done,       // PICO made 65536 updates without failing
  input  logic        cal_failed,     // PICO failed and went back to the preset gains
  input  logic        kp_at_ceiling,  // kp equals the STEP ceiling
  input  logic        gear,           // acquisition gear running
  input  logic [3:0]  state,          // sequencer state
  input  logic [5:0]  band,           // band in use; a write sets the preset
  input  logic [7:0]  word_int,       // integral word, integer part; a write sets the preset
  input  logic [6:0]  kp,             // proportional gain in use; a write sets the preset
  input  logic [9:0]  ki,             // integral gain in use; a write sets the preset

  output logic [1:0]  mode,           // 0 calibrate, 1 track, 2 hold, 3 acts as track
  output logic [4:0]  n,              // divide ratio, 12 to 16; a new N restarts
  output logic        skip,           // start from the BAND and INTEG presets
  output logic        restart,        // one cycle, after a start or a new N
  output logic [5:0]  band_preset,
  output logic [7:0]  band_step,      // integral LSB a band in the band step in lock, 0 for none
  output logic [7:0]  integ_preset,
  output logic [6:0]  kp_preset,
  output logic [9:0]  ki_preset,
  output logic        kp_load,        // one cycle, after a write of KP
  output logic        ki_load,
  output logic [2:0]  kp_rate,        // kp moves one code per 2^kp_rate net PICO updates
  output logic [1:0]  ki_rate,        // ki moves one code per 2^(kp_rate + 6 + ki_rate) net updates
  output logic [1:0]  gear_step,      // integral LSB a cycle in the gear
  output logic [6:0]  kp_ceiling,     // highest kp that PICO rises to, 0 read as 1
  output logic [1:0]  ki_ratio,       // ki kept at or below kp x 2^(ki_ratio + 2)
  output logic [7:0]  lock_window,    // cycles in VERIFY before lock
  output logic [7:0]  lol_run,        // equal decisions in a row that lose lock, 255 never
  output logic [2:0]  gear_changes,   // changes among the last 8 samples that end the gear
  output logic [9:0]  gear_limit      // gear edges after which the gear ends
);

  localparam logic [2:0] CTRL    = 3'h0;
  localparam logic [2:0] STATUS  = 3'h1;
  localparam logic [2:0] BAND    = 3'h2;
  localparam logic [2:0] INTEG   = 3'h3;
  localparam logic [2:0] KP      = 3'h4;
  localparam logic [2:0] KI      = 3'h5;
  localparam logic [2:0] STEP    = 3'h6;
  localparam logic [2:0] LOCKCFG = 3'h7;

  localparam logic [15:0] STEP_RESET    = {2'd1, 7'd20, 2'd1, 2'd0, 3'd4};
  localparam logic [15:0] LOCKCFG_RESET = {3'd7, 3'd6, 6'd15, 4'd4};
  localparam logic [7:0]  BAND_STEP_RESET = 8'd115;

  // STRAPPED N
  logic [4:0] strap_n_legal;  // strap_n clamped to 12..16
  logic       strap_n_bad;    // strap_n outside 12..16

  assign strap_n_bad   = (strap_n < 5'd12) || (strap_n > 5'd16);
  assign strap_n_legal = (strap_n < 5'd12) ? 5'd12 : (strap_n > 5'd16) ? 5'd16 : strap_n;

  // WRITES
  // The band and word presets are loaded at reset and at a restart with skip set, and the
  // gain presets at reset, at every restart and at the edge after a write of KP or KI. A
  // written skip takes effect at the next restart.
  logic [1:0]  mode_q;
  logic [4:0]  n_q;
  logic        skip_q;
  logic        n_refused;     // last CTRL write refused, or strap N outside 12..16
  logic [5:0]  band_q;
  logic [7:0]  band_step_q;
  logic [7:0]  integ_q;
  logic [6:0]  kp_q;
  logic [9:0]  ki_q;
  logic [15:0] step_q;
  logic [15:0] lockcfg_q;

  logic [4:0]  n_written;
  logic        n_legal;

  assign n_written = reg_wdata[7:3];
  assign n_legal   = (n_written >= 5'd12) && (n_written <= 5'd16);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      mode_q      <= strap_mode;
      n_q         <= strap_n_legal;
      skip_q      <= strap_skip;
      n_refused   <= strap_n_bad;
      band_q      <= strap_band;
      band_step_q <= BAND_STEP_RESET;
      integ_q     <= strap_integ;
      kp_q        <= strap_kp;
      ki_q        <= strap_ki;
      step_q      <= STEP_RESET;
      lockcfg_q   <= LOCKCFG_RESET;
      restart     <= 1'b0;
      kp_load     <= 1'b0;
      ki_load     <= 1'b0;
    end else begin
      restart <= 1'b0;
      kp_load <= 1'b0;
      ki_load <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          CTRL: begin
            // A CTRL write with N outside 12..16 is refused whole and sets n_refused, which the
            // next accepted CTRL write clears.
            if (n_legal) begin
              mode_q    <= reg_wdata[1:0];
              n_q       <= n_written;
              skip_q    <= reg_wdata[8];
              n_refused <= 1'b0;
              restart   <= reg_wdata[2] || (n_written != n_q);  // start: 1 restarts
            end else begin
              n_refused <= 1'b1;
            end
          end
          BAND: begin
            band_q      <= reg_wdata[5:0];
            band_step_q <= reg_wdata[15:8];
          end
          INTEG:   integ_q   <= reg_wdata[7:0];
          KP: begin
            kp_q    <= reg_wdata[6:0];
            kp_load <= 1'b1;
          end
          KI: begin
            ki_q    <= reg_wdata[9:0];
            ki_load <= 1'b1;
          end
          STEP:    step_q    <= reg_wdata;
          LOCKCFG: lockcfg_q <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // FIELDS
  // The straps and reset values reach the fields while reset is held, so a reset of a
  // single edge already loads the gains and word from them.
  logic [15:0] step;
  logic [15:0] lockcfg;

  assign mode         = rst_n ? mode_q    : strap_mode;
  assign n            = rst_n ? n_q       : strap_n_legal;
  assign skip         = rst_n ? skip_q    : strap_skip;
  assign band_preset  = rst_n ? band_q    : strap_band;
  assign band_step    = rst_n ? band_step_q : BAND_STEP_RESET;
  assign integ_preset = rst_n ? integ_q   : strap_integ;
  assign kp_preset    = rst_n ? kp_q      : strap_kp;
  assign ki_preset    = rst_n ? ki_q      : strap_ki;
  assign step         = rst_n ? step_q    : STEP_RESET;
  assign lockcfg      = rst_n ? lockcfg_q : LOCKCFG_RESET;

  // The ki rate is stored as its distance beyond the 64-fold minimum, so every write keeps
  // the ki step at least 64 times smaller than the kp step.
  assign kp_rate      = step[2:0];
  assign ki_rate      = step[4:3];
  assign gear_step    = step[6:5];
  assign kp_ceiling   = step[13:7];
  assign ki_ratio     = step[15:14];

  assign lock_window  = {lockcfg[3:0], 4'h0};
  assign lol_run      = {lockcfg[9:4], 2'b11};
  assign gear_changes = lockcfg[12:10];
  assign gear_limit   = {lockcfg[15:13], 7'h7f};

  // STATUS SYNCHRONISERS
  // lock and ref_missing carry the divclk flags lost and missing_q, so STATUS reads two-flop
  // copies on clk, two edges behind the pins. The pins themselves stay direct, since lock
  // must fall when the reference stops, and clk with it.
  logic lock_meta;
  logic lock_sync;
  logic missing_meta;
  logic missing_sync;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      lock_meta    <= 1'b0;
      lock_sync    <= 1'b0;
      missing_meta <= 1'b0;
      missing_sync <= 1'b0;
    end else begin
      lock_meta    <= lock;
      lock_sync    <= lock_meta;
      missing_meta <= ref_missing;
      missing_sync <= missing_meta;
    end
  end

  // READS
  // Read data is registered, so it shows the register addressed at the previous edge.
  logic [15:0] status;

  assign status = {4'd0, state, gear, missing_sync, n_refused, kp_at_ceiling, cal_failed,
                   cal_done, lol, lock_sync};

  always_ff @(posedge clk) begin
    case (reg_addr)
      CTRL:    reg_rdata <= {7'd0, skip, n, 1'b0, mode};
      STATUS:  reg_rdata <= status;
      BAND:    reg_rdata <= {band_step, 2'd0, band};
      INTEG:   reg_rdata <= {8'd0, word_int};
      KP:      reg_rdata <= {9'd0, kp};
      KI:      reg_rdata <= {6'd0, ki};
      STEP:    reg_rdata <= step;
      default: reg_rdata <= lockcfg;
    endcase
  end

endmodule
