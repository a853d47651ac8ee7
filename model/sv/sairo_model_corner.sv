// Corner numbers of the SAIRO packaged model, chosen by SAIRO_CORNER_SS or SAIRO_CORNER_FF (tt otherwise).
`timescale 1ns/1fs

package sairo_model_corner;

`ifdef SAIRO_CORNER_SS
`include "sairo_corner_ss.svh"
`elsif SAIRO_CORNER_FF
`include "sairo_corner_ff.svh"
`else
`include "sairo_corner_tt.svh"
`endif

endpackage
