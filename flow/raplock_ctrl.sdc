current_design raplock_ctrl

# clocks
create_clock -name ref -period 31.25 [get_ports ref_clk]

# CNT runs at up to 1.35 x 224 MHz during the search, high for 46.2 to 53.0% of its period at the
# transistor corners. One clock takes the shortest high phase and one the shortest low phase.
create_clock -name cnt_high -period 3.3 -waveform {0 1.5246} [get_ports cnt]

# Each Johnson ring divides its edge of CNT by four, and its q1 clocks two Gray counters, one on
# each edge of q1, so those counters are timed at 13.2 ns.
create_generated_clock -name cnt_rise_div4 -source [get_ports cnt] -master_clock cnt_high \
  -divide_by 4 [get_pins {johnson_r[1]*/Q}]
create_generated_clock -name cnt_fall_div4 -source [get_ports cnt] -master_clock cnt_high \
  -edges {2 6 10} [get_pins {johnson_f[1]*/Q}]

# The tree builder stops at two clocks on one pin (CTS-0114), so the second CNT clock is created
# once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_clock -name cnt_low -period 3.3 -waveform {0 1.749} -add [get_ports cnt]
  # The generated clocks follow cnt_high's waveform, so they join its group. Their only paths
  # into CNT are each ring's own q1 to q0, which cnt_high already times.
  set_clock_groups -physically_exclusive -group {cnt_high cnt_rise_div4 cnt_fall_div4} \
    -group cnt_low
}

# clock domain crossings
# REF and CNT are asynchronous. The Johnson rings and the Gray counters keep a bound of one CNT
# period from launch to capture, so a sample caught mid-change is off by at most one count.
set_max_delay 3.3 -ignore_clock_latency -from [get_clocks cnt_*] -to [get_clocks ref]
set_false_path -hold -from [get_clocks cnt_*] -to [get_clocks ref]
set_max_delay 3.3 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks cnt_*]
set_false_path -hold -from [get_clocks ref] -to [get_clocks cnt_*]

# asynchronous inputs
# EN clears every register with no clock and its release is synchronised (en_s1, en_s2). OEQ is
# synchronised (oeq_s1, oeq_s2) and otherwise reaches PD and INJ_EN without a clock.
set_false_path -from [get_ports {en oeq}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
