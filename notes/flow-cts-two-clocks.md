# flow: the clock tree stops at CNT's second clock

Seen: the first `flow/run.sh` stopped in the stock CTS step with `[ERROR CTS-0114] Clock cnt_low
overlaps a previous clock`. The SDC put two clocks on the port `cnt` (`cnt_high` and `cnt_low`,
one for each worst duty), and the tree builder accepts one clock for each pin.

Cause: TritonCTS rejects two clocks defined on one pin, even when they are physically exclusive.

Fix: the SDC creates `cnt_low` and its clock group only when `::clock_tree_built` is set.
`flow/config.mk` sets `SKIP_CTS_REPAIR_TIMING = 1` and `POST_CTS_TCL = flow/post_cts.tcl`,
which sets the variable, sources the SDC again, propagates the clocks, and runs
`repair_timing_helper` and `detailed_placement`. The SDC written after CTS carries both clocks
into global and detailed route, and `flow/timing.tcl` sets the variable before it reads the SDC.
The next run went through detailed route with both clocks timed (notes/flow.md).
