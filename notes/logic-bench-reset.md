# logic bench: every count read 0 in the first sweep step

Seen: tests/logic/tb_raplock_ctrl.sv, first run: the 0.70x step read 0 half-cycles in all seven
windows, every later step was right.

Cause: EN was declared with the value 0, so it never fell and the asynchronous reset of the CNT
counters never ran; in simulation they stayed unknown until the next power-down.

Fix: EN starts unknown and is driven to 0 at time 0, a falling edge, as the reset test in
Icarus will need too. The design was right; the bench was not.
