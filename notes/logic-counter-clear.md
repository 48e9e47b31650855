# logic: CAL_OK unknown after a wake-up from EN held low since power-up

Seen: the Icarus reset test (tests/logic/tb_raplock_reset.sv) on the RTL before commit "logic: PD
and INJ_EN each from one flop..." (`iverilog -g2012` and `vvp`, the old rtl/raplock_ctrl.sv with
the test as committed). CAL_OK was unknown in 94845 samples, so `reset_unknowns = 1`, and 2 of 35
wake-ups never reached READY. Every other output was known after the first REF edge.

Cause: the two CNT edge counters were cleared only on a falling edge of EN. With EN low from time
zero there is no such edge, and CNT is held low in power-down, so the counters stayed unknown, and
so did every window count and the search's verdict (DR-19). Verilator starts every register at 0,
so no d_cosim run could show it. In silicon the level of EN clears an asynchronous-clear flop, so
this is a hazard of simulation first, but every later bench of the logic depends on it.

Fix: the counters are cleared by `cnt_run`, a REF-domain flop that follows the synchronised EN
and is itself cleared by EN. A REF edge with EN low now clears it, and its fall clears the
counters. The counters are released on the REF edge at which the synchronised EN rises, nine cycles before
the first window's start sample, so no count and no step of the timeline moved. The same test on
the new RTL gives `reset_unknowns = 0` with all 35 wake-ups at their state or READY.
