// Wrapper that gives ngspice d_cosim one input vector and one output vector.
module sairo_cosim (
  input  logic [52:0] din,
  output logic [60:0] dout
);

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
  logic [9:0]  ki;
  logic        gear;
  logic        lock;

  // Only the integral word's integer part leaves the wrapper.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [19:0] word;
  /* verilator lint_on UNUSEDSIGNAL */

  // The register port is tied off, and the other observation outputs stay inside.
  /* verilator lint_off PINCONNECTEMPTY */
  sairo_core u_core (
    .clk           (din[0]),
    .rst_n         (din[1]),
    .bb            (din[2]),
    .cnt           (din[12:3]),
    .strap_band    (din[18:13]),
    .strap_integ   (din[26:19]),
    .strap_kp      (din[33:27]),
    .strap_ki      (din[43:34]),
    .strap_mode    (din[45:44]),
    .strap_n       (din[50:46]),
    .divclk        (din[51]),
    .strap_skip    (din[52]),
    .reg_we        (1'b0),
    .reg_addr      (3'd0),
    .reg_wdata     (16'd0),
    .reg_rdata     (),
    .kpen          (kpen),
    .band          (band),
    .ith           (ith),
    .ibin          (ibin),
    .m             (m),
    .sw            (sw),
    .fc_en         (fc_en),
    .fc_clr        (fc_clr),
    .bias_en       (bias_en),
    .div_rst       (div_rst),
    .kp            (),
    .ki            (ki),
    .gear          (gear),
    .code          (),
    .word          (word),
    .kp_at_ceiling (),
    .cal_failed    (),
    .cal_done      (),
    .lock          (lock),
    .lol           (),
    .ref_missing   (),
    .state         ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign dout = {word[19:12], lock, div_rst, gear, ki, bias_en, fc_clr, fc_en, sw, m, ibin, ith,
                 band, kpen};

endmodule
