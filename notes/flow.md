# Stock flow on raplock_ctrl

`flow/run.sh` runs OpenROAD-flow-scripts (platform sky130hd) on `rtl/raplock_ctrl.sv` from
synthesis through detailed route, with `flow/config.mk` as the design configuration and
`flow/raplock_ctrl.sdc` as the constraints. The routed block is then timed in one OpenROAD
session at a slow and a fast corner with OpenRCX parasitics (`flow/timing.tcl`), and
`python3 -m raplock.flow` reads the timing, the router's metrics and the routed netlist. No file
of the flow is copied into the repository. Everything the tools write goes to `orfs/` under the
run folder (`$SIGNOFF_DIR`), or to `build/flow/orfs/` when the script is run by hand.

The script is the command bench `flow` of `signoff/raplock.toml`:

    signoff sim signoff/raplock.toml flow --out build/sim_flow

It uses two threads (`FLOW_CORES` changes that) and exits non-zero on a missing tool, kit file
or Liberty, on a failed flow step, and on a timing log, metric or netlist that cannot be read.

## Figures

| figure | meaning | row |
|---|---|---|
| `flow.setup_slack_ns` | worst setup slack after route, both corners, every clock | `flow_setup_slack`, min 0 |
| `flow.hold_slack_ns` | worst hold slack after route, both corners, every clock | `flow_hold_slack`, min 0 |
| `flow.route_violations` | detailed-route DRC violations (`detailedroute__route__drc_errors`) | `flow_route_violations`, max 0 |
| `flow.unregistered_outputs` | bits of PD, PRE, INJ_EN, OE and TRIM not driven as DR-16 asks | `flow_unregistered_outputs`, max 0 |

The slack figures fail unless each corner has a setup path into REF and into CNT and at least
one hold path, so an SDC that constrains nothing cannot pass. A bit of PD, PRE, INJ_EN, OE or
TRIM passes when its driver is a flop, or one gate whose two inputs are one flop and OEQ.
Buffers and inverters added by the flow are looked through. Every other driver is listed on a
`note:` line.

## Corners

| corner | Liberty | use |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_n40C_1v60` | setup |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | hold |

The same two files are the flow's `CORNERS`, so repair works at both. Of the kit's files around
raplock's range (1.62 to 1.98 V, -40 to 85 C), these are the slowest and the fastest. The first
version of the script used `ss_100C_1v60`. Its routed block (`flow/run.sh` by hand), timed again
with `flow/timing.tcl`, gave 0.63 ns less setup slack with `ss_n40C_1v60` (-1.388 against
-0.761 ns) and 0.013 ns less hold slack with `ff_n40C_1v95` than with `ff_100C_1v95`. The
kit has no file at 1.62 or 1.98 V, so the slow corner is slightly pessimistic and the fast one
slightly optimistic.
The kit's OpenRCX rules hold one process corner, so both corners read the same SPEF.

## Constraints

| item | value | reason |
|---|---|---|
| REF (`ref_clk`) | 31.25 ns | 32 MHz reference |
| CNT (`cnt`), clock `cnt_high` | 3.3 ns, high 1.5246 ns | 1.35 x 224 MHz during the search, shortest measured high phase (46.2%, ss_cold) |
| CNT, clock `cnt_low` | 3.3 ns, high 1.749 ns | shortest measured low phase (47.0%, high 53.0% at ff_hot) |
| `cnt_high`, `cnt_low` | physically exclusive | two views of one clock |
| `cnt_rise_div4`, `cnt_fall_div4` | generated on each Johnson ring's q1, CNT divided by 4 (13.2 ns), in `cnt_high`'s group | the Gray counters step on q1's two edges |
| REF and CNT | max delay 3.3 ns without clock latency, no hold check | asynchronous clocks, and a sample of the ring and its Gray counters must be off by at most one count |
| EN, OEQ | false path | asynchronous inputs with their own synchronisers |
| derate | early 0.95, late 1.05 | on cells and nets, both corners |

The CNT duty figures are from the transistor benches in the CI run of 4ceaa24 (codestep).
`cnt_low` is created only once the clock tree is built, because the tree builder rejects two
clocks on one pin. The stock repair after the tree is therefore skipped and
`flow/post_cts.tcl` sources the SDC again with both clocks and runs the repair
(notes/flow-cts-two-clocks.md). ABC is given CNT's period (3300 ps), because ORFS otherwise
takes the SDC's first period as picoseconds. The outputs carry no output delay, because they
drive analog blocks and are judged by the DR-16 check instead.

## Results

Run: `signoff sim signoff/raplock.toml flow --out build/sim_flow` on the RTL with the Johnson-ring
edge counters (branch h_count), two threads, on the shared 8-core machine. The whole flow ran,
through detailed route, with timing after route. Signoff's own block checks (DRC, LVS, its
timing) were not run on this layout.

| figure | value | at |
|---|---|---|
| `flow.setup_slack_ns` | 0.780 | slow, `johnson_f[0]` (falling ring, q1 to q0) |
| `flow.hold_slack_ns` | 0.200 | fast, `fall_s2[1]` (REF domain) |
| `flow.route_violations` | 0 | |
| `flow.unregistered_outputs` | 0 | |
| worst CNT sample into REF (max delay) | 0.830 | slow, `fall_s1[13]` |
| worst REF setup | 10.838 | slow, `trim[3]` |
| run time | 253 s wall, 415 s CPU | |

The block has 877 cells in 9094 um2 after synthesis. A run of an earlier version of the counters
took 455 s, most of it in detailed route, so the run time varies with placement by close to a
factor of two. The setup miss of the old 8-bit Gray counters and its fix are in
notes/flow-cnt-counter-setup.md. The INJ_EN decode of notes/flow-inj-en-decoded.md is gone from
this RTL (`inj_q | oeq`).
