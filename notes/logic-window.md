# logic: a count window is 20 reference periods, not 18

Seen: the architecture's timeline gives each SAR window 2 settle + 16 count = 18 REF cycles.
The Gray counts reach the REF domain through two flops, so a window's last count is known two
cycles after the count ends; the search cannot set the next code before it knows the verdict.

Cause: the two-flop synchronisers (DR-3, DR-7) were not in the timeline.

Fix: windows of 2 settle + 16 count + 2 synchroniser cycles; the first window's settling overlaps
the start-up wait. READY waits for OEQ through its own two flops. The Icarus bench's linear-ring
case at code 32 reaches READY 5.756 us after EN (tests/logic/tb_raplock_ctrl.sv, search case),
against the 6 us row: 4% margin, less than the plan's 12%. The ring block deck settles to 0.1%
in 2 REF periods after PRE at tt (benches/blocks/ring_pre.sp), so the 32-cycle injection wait
is the place to win time back once the model bounds the settling (review case 1).
