current_design raplock_ctrl

# clocks
create_clock -name ref -period 31.25 [get_ports ref_clk]

# CNT runs at up to 1.35 x 224 MHz during the search, high for 46.2 to 53.0% of its period at the
# transistor corners. One clock takes the shortest high phase and one the shortest low phase.
create_clock -name cnt_high -period 3.3 -waveform {0 1.5246} [get_ports cnt]

# The tree builder stops at two clocks on one pin (CTS-0114), so the second CNT clock is created
# once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_clock -name cnt_low -period 3.3 -waveform {0 1.749} -add [get_ports cnt]
  set_clock_groups -physically_exclusive -group cnt_high -group cnt_low
}

# clock domain crossings
# REF and CNT are asynchronous. The Gray counts keep a bound of one CNT period from launch to
# capture, so a sample caught mid-change is off by at most one count.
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
