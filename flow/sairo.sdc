current_design sairo_core

# CLOCKS
# Times in ps, as in the kit's Liberty
create_clock -name clk -period 4000 [get_ports clk]
create_clock -name divclk -period 4000 [get_ports divclk]

# DIVIDER CLOCK CROSSINGS
# divclk follows the DCO, so its phase to clk is free until lock and lost when the
# reference stops. Every bit crossing between the two goes through a two-flop
# synchroniser, and only the paths into its first stage are cut.
set_false_path -from [get_clocks clk] \
  -to [get_cells {u_seq.toggle_meta* u_seq.ack_meta* u_seq.divclk_rst_meta*}]
set_false_path -from [get_clocks divclk] -to [get_cells u_seq.lost_meta*]
set_false_path -from [get_clocks divclk] -to [get_cells {u_regs.lock_meta* u_regs.missing_meta*}]

# The lock and ref_missing pins combine the divclk flags lost and missing_q without a
# synchroniser, because lock must fall when the reference stops, and clk with it.
set_false_path -from [get_clocks divclk] -to [get_ports {lock ref_missing}]

# DETECTOR OUTPUT
# bb comes from the detector's retiming flop on the falling reference edge, so it has
# half a cycle to the logic's rising-edge registers. 150 ps covers the flop's
# clock-to-output (about 30 ps), its kit-device driver and the wire, with margin.
set_input_delay -clock clk -clock_fall 150 [get_ports bb]

# FREQUENCY COUNT
# The ripple counter stops a few gates after fc_en falls and is read one cycle later.
# Half the cycle is left to the counter's gate and its ripple.
set_input_delay -clock clk 2000 [get_ports cnt*]

# REGISTER BUS AND RESET
# Driven from registers on clk elsewhere in the chip, with 40% of the cycle spent there.
set_input_delay -clock clk 1600 [get_ports {reg_we reg_addr* reg_wdata* rst_n}]
set_output_delay -clock clk 1600 [get_ports reg_rdata*]

# IP CONTROLS
# Each output reaches its IP pin through a driver of kit devices and a long wire.
set_output_delay -clock clk 1000 \
  [get_ports {kpen* band* ith* ibin* m* sw fc_en fc_clr bias_en div_rst kp* ki* gear \
              code* word* kp_at_ceiling cal_failed cal_done lock lol ref_missing state*}]

# STRAPS
# Constants, as from fuses
set_input_delay -clock clk 0 [get_ports strap_*]
set_false_path -from [get_ports strap_*]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
