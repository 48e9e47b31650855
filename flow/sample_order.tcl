# libraries, the routed design and its parasitics
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(ROUTED_DB)
set ::clock_tree_built 1

# The SDC has no hold check from CNT to REF and leaves clock latency out of its bound, and
# OpenROAD has no reset_path, so a copy with both changed gives the arrivals.
set source [open $::env(TIMING_SDC)]
set copy [open $::env(OUT_DIR)/sample_order.sdc w]
foreach line [split [read $source] \n] {
  if {![string match {set_false_path -hold -from \[get_clocks cnt_\*\]*} $line]} {
    puts $copy [string map {"-ignore_clock_latency " ""} $line]
  }
}
close $source
close $copy
read_sdc $::env(OUT_DIR)/sample_order.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(SPEF)
read_spef -corner fast $::env(SPEF)

# arrival at a sampler's D after the CNT edge that launched it
proc arrival {corner delay edge pin} {
  sta::redirect_string_begin
  report_checks -scenes $corner -path_delay $delay -${edge}_to $pin -format full_clock_expanded \
    -digits 4
  set text [sta::redirect_string_end]
  if {![regexp {([-\d.]+)\s+[-\d.]+\s+clock \S+ \((?:rise|fall) edge\)} $text -> launch] ||
      ![regexp {([-\d.]+)\s+data arrival time} $text -> at]} {
    error "no $delay path to [get_full_name $pin]"
  }
  return [expr {$at - $launch}]
}

proc span {corner ring bits edges} {
  set early 1e9
  set late -1e9
  foreach bit $bits {
    set pin [get_pins [format "%s_s1\[%d\]*/D" $ring $bit]]
    foreach edge $edges {
      set early [expr {min($early, [arrival $corner min $edge $pin])}]
      set late [expr {max($late, [arrival $corner max $edge $pin])}]
    }
  }
  return [list $early $late]
}

# Sample bits: 13 q1, 12 q0, 11 to 6 gray_a, 5 to 0 gray_b. A Gray counter is read only in
# the two ring states that q0 selects, so each margin is one CNT period less the time by which
# the counter's step reaches its sampler after the q0 change next to it.
set period [get_property [get_clocks cnt_high] period]
foreach corner {slow fast} {
  foreach ring {rise fall} {
    lassign [span $corner $ring 12 rise] q0_rise_early q0_rise_late
    lassign [span $corner $ring 12 fall] q0_fall_early q0_fall_late
    lassign [span $corner $ring {6 7 8 9 10 11} {rise fall}] a_early a_late
    lassign [span $corner $ring {0 1 2 3 4 5} {rise fall}] b_early b_late
    set margins [list \
      "gray_a before 10" [expr {$period + $q0_fall_early - $a_late}] \
      "gray_a after 00" [expr {$period + $a_early - $q0_rise_late}] \
      "gray_b before 01" [expr {$period + $q0_rise_early - $b_late}] \
      "gray_b after 11" [expr {$period + $b_early - $q0_fall_late}]]
    foreach {name margin} $margins {
      puts [format "order %s %s %s %.3f" $corner $ring [string map {" " _} $name] $margin]
    }
  }
}
