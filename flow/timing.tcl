# libraries and the routed design
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(ROUTED_DB)
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# parasitics
# The kit's extraction rules hold one corner, so both corners read the same SPEF.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(OUT_DIR)/raplock_ctrl.spef
read_spef -corner slow $::env(OUT_DIR)/raplock_ctrl.spef
read_spef -corner fast $::env(OUT_DIR)/raplock_ctrl.spef

# worst path to each group
foreach corner {slow fast} {
  foreach {delay check} {max setup min hold} {
    foreach path [find_timing_paths -scenes $corner -path_delay $delay -group_path_count 1] {
      set clock [get_name [$path target_clk]]
      set endpoint [get_full_name [$path pin]]
      puts [format "slack %s %s %s %s %.4f" $corner $check $clock $endpoint \
        [sta::time_sta_ui [$path slack]]]
    }
  }
}

# reports
report_parasitic_annotation -report_unannotated
check_setup -verbose
foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay min_max -format full_clock -digits 3
  report_check_types -scenes $corner -min_pulse_width -max_slew -max_capacitance -violators
}

write_verilog $::env(OUT_DIR)/raplock_ctrl_routed.v
