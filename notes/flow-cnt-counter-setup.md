# flow: the CNT counters miss setup at the slow corner

Seen: `signoff sim signoff/raplock.toml flow --out build/sim_flow` gave `flow.setup_slack_ns =
-1.738` at the slow corner (`sky130_fd_sc_hd__ss_n40C_1v60`, 5% derate, after route, OpenRCX
parasitics). Both counters missed on their top bits (`gray_f[7]`, `gray_r[7]`), with the same
slack for `cnt_high` and `cnt_low` because each counter has only same-edge paths. At the fast
corner the same paths had 1.95 ns of slack, and every REF path and the Gray crossings met. The
RTL as merged at a07fed9 gave -1.962 ns on the same bench. That figure came with the task and
was not rerun here.

Cause: each counter turned its Gray state into binary (a chain of seven XORs), added one and
turned the sum back into Gray, all within one CNT period of 3.3 ns. At the slow corner the flop
alone takes about 0.84 ns from clock to Q plus 0.35 ns of setup. The flow's repair closed none of
it, and resizing without footprint matching (`MATCH_CELL_FOOTPRINT=0`) gave exactly the same
slack.

## Fix

Each edge counter is now a two-flop Johnson ring on its edge of CNT and two 6-bit Gray counters
clocked by the ring's q1 (rtl/raplock_ctrl.sv). The ring steps through 00, 01, 11, 10 with one
inverter between its flops, so q1 to q0 is the only path left at the CNT rate. `gray_a` steps on
q1's rising edge (the ring enters 11) and `gray_b` on its falling edge (the ring enters 00), so
each has four CNT periods for its decode, increment and encode. All are cleared by `cnt_run` as
before. The SDC times the Gray counters with generated clocks on each q1 (`cnt_rise_div4`,
`cnt_fall_div4`, 13.2 ns), placed in `cnt_high`'s group of the exclusive CNT clocks.

The REF domain samples the ring and both Gray counters through two flops each, under the same
3.3 ns bound as the old Gray samples, and rebuilds the count of edges mod 256.

| ring (q1 q0) | low two bits | upper six bits |
|---|---|---|
| 00 | 0 | bin(`gray_a`) |
| 01 | 1 | bin(`gray_b`) |
| 11 | 2 | bin(`gray_b`) |
| 10 | 3 | bin(`gray_a`) - 1 |

The count seen by the sequencer is the same as before, so raplock/search.py and the Verilator
bench were not changed.

## Which Gray counter is read

The first version of the fix read `gray_a` in 00 and 01 and `gray_b` in 11 and 10, so q1 chose
the counter. That is exact only if a counter's step reaches its sampler after the q1 change that
caused it. CTS builds a tree of two or three `clkbuf_16` on each q1, and q1's own sampler and the
inverter into q0 are placed behind it. On the routed block of that version (`signoff sim ... flow`,
latest q1 against earliest counter, read by hand with `report_checks`), `gray_ra` reached its
sampler 0.01 ns before q1's rise at the slow corner and 0.63 ns before it at the fast corner. The
other three pairs ranged from 0.88 ns early to 0.05 ns late. A REF edge in that gap reads the old
ring state with the new counter, and the count comes out 3 or 4 too high, as large as CAL_TOL.

Now q0 chooses. Each counter is read only in the two ring states that lie at least one CNT edge
away from its step, so a sample is safe by one CNT period less the time by which the counter's
step reaches its sampler after the q0 change next to it. `flow/sample_order.tcl` prints these
four margins for each ring and corner from a routed block (environment as for `flow/timing.tcl`,
plus `SPEF`). The logic bench cannot tell the two versions apart, because its model has no
delays. It does check the decode. With the "- 1" in state 10 left out, `signoff sim ... logic` on a
scratch copy of the tree gave 186 failures in 300 cases.

## Results

Runs on this branch, two threads for the flow, on the shared 8-core machine. The flow ran through
detailed route with timing after route at both corners. Signoff's own block checks were not run
on this layout.

| run | figures |
|---|---|
| `signoff sim signoff/raplock.toml flow --out build/sim_flow` | `flow.setup_slack_ns` = 0.780, `flow.hold_slack_ns` = 0.200, `flow.route_violations` = 0, `flow.unregistered_outputs` = 0; 253 s wall |
| the same run, worst path per group | setup 0.780 ns at slow on the falling ring's q1 to q0 (0.85 ns of it in the q1 tree), Gray counters 9.768 ns (`gray_fa[5]`), CNT into REF 0.830 ns (`fall_s1[13]`), REF 10.838 ns (`trim[3]`); hold 0.200 ns at fast (`fall_s2[1]`) |
| `flow/sample_order.tcl` on that routed block | worst margin 0.911 ns at slow (rising ring, `gray_b` against the ring entering 01), 1.399 ns at fast (falling ring, `gray_a` against 10) |
| the first version (q1 chooses), same flow | setup 0.856 ns, hold 0.197 ns, 0, 0; 455 s wall, most of it in detailed route |

The block has 877 cells in 9094 um2 after synthesis. The logic bench, the planted fault and the
wake at tt on this RTL are in notes/logic.md.

Earlier timing data points (run through `flow/run.sh` with the rest of the RTL unchanged, never
simulated or committed): a binary counter loading a Gray register gave -0.629 ns, and a count split
into two nibbles with a carry flop set one cycle ahead gave +0.015 ns.
