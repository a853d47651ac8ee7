set results $::env(SAIRO_RESULTS)
set out $::env(SAIRO_OUT)
set corner $::env(SAIRO_CORNER)

foreach lib $::env(SAIRO_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(SAIRO_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# POWER
if {$corner eq "typical"} {
  # Inputs change in one cycle of ten and the straps never. bb changes in about half the
  # cycles of a locked bang-bang loop. Activity inside the logic is propagated.
  set_power_activity -input -activity 0.1
  set_power_activity -input_ports [get_ports strap_*] -activity 0
  set_power_activity -input_ports [get_ports bb] -activity 0.5
  report_power -digits 6 > $out/power_$corner.rpt
  exit
}

# SLACK
report_worst_slack -max -digits 2 > $out/sta_$corner.rpt
report_worst_slack -min -digits 2 >> $out/sta_$corner.rpt
# report_cell_usage takes no redirection of its own.
sta::redirect_file_begin $out/cells_$corner.rpt
report_cell_usage
sta::redirect_file_end

# DERATE CARRIED
# The worst register-to-register path is reported with the derate and again without it,
# between the same two points, so a change of the worst path cannot move the ratio.
set paths [find_timing_paths -path_delay max -from [all_registers -clock_pins] \
  -to [all_registers -data_pins]]
set path [lindex $paths 0]
set startpoint [get_property $path startpoint]
set endpoint [get_property $path endpoint]
report_checks -path_delay max -from $startpoint -to $endpoint -format full -digits 4 \
  > $out/derated_$corner.rpt
unset_timing_derate
report_checks -path_delay max -from $startpoint -to $endpoint -format full -digits 4 \
  > $out/underated_$corner.rpt
