# flow: the CNT counters miss setup at the slow corner

Seen: `signoff sim signoff/raplock.toml flow --out build/sim_flow` gave `flow.setup_slack_ns =
-1.738` at the slow corner (`sky130_fd_sc_hd__ss_n40C_1v60`, 5% derate, after route, OpenRCX
parasitics). Both counters miss on their top bits (`gray_f[7]`, `gray_r[7]`), with the same
slack for `cnt_high` and `cnt_low` because each counter has only same-edge paths. At the fast
corner the same paths have 1.95 ns of slack, and every REF path and the Gray crossings meet.

Cause: each counter turns its Gray state into binary (a chain of seven XORs), adds one and turns
the sum back into Gray, all within one CNT period of 3.3 ns. At the slow corner the flop alone
takes about 0.84 ns from clock to Q plus 0.35 ns of setup. The flow's repair closed none of it.
Resizing without footprint matching (`MATCH_CELL_FOOTPRINT=0`) gave exactly the same slack on
the first version of the script.

Fix (in the RTL, not done here): shorten the counter loop. Two variants of the counters were run
through `flow/run.sh` with the rest of `rtl/raplock_ctrl.sv` unchanged, as timing data points
only. Neither was simulated, and neither is committed.

| variant | setup slack (ns) |
|---|---|
| landed RTL (Gray to binary, add, binary to Gray) | -1.738 |
| binary counter, Gray register loaded with the Gray code of the next count | -0.629 |
| as above, the count split into two nibbles, the upper one stepped by a carry flop set one cycle ahead (low nibble at 14) | +0.015 |

The nibble variant meets by 15 ps, so it leaves no margin for a change of placement between
runs. The first variant's Gray register changes one bit per count, as the synchronisers need.
Hold, route violations and the DR-16 figure were the same in all three runs (0.175 to 0.194 ns,
0, 1).
