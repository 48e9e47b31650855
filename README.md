# raplock

raplock is a clock multiplier for a low-power microcontroller on SKY130 (1.8 V devices, 1.62 to
1.98 V, -40 to 85 C). It turns a 32 MHz reference into the 224 MHz core clock within 6 us of
enable. The reference injection-locks a seven-cell current-starved pseudo-differential ring at
its fundamental; a 7-push combiner sums the seven same-polarity phases, one seventh of a period
apart, into seven times the frequency. At every wake-up a 6-bit binary search first trims the
ring's free-running frequency toward 224 MHz (counting combiner cycles over 16 reference periods),
and only then turns injection on. A charge-pump PLL on the same kit needs 20 us or more to lock.

```
        +-------+ INJP/INJN +---------------------------+ P0..P6 +-----------+ OUTP +--------+
 REF -->|  std  |---------->| ring: 7 starved cells,    |------->| comb:     |----->|  buf   |--> CLK  (ICG: OE)
   |    +-------+           | latch each, inj. on cell 0| N0..N6 | 7+7 sw,   | OUTN |        |--> CNT  (runs while OE low)
   |       ^ INJ_EN         +---------------------------+------->| rhigh_po, |----->|        |--> OEQ  (gate state)
   |    +-------+  VBP/VBN           ^                           | x-pair    |      +--------+
IBIAS ->|  dac  |--------------------+                           +-----------+
   |    +-------+ <-- TRIM[5:0]                                                  CNT, OEQ |
   |   PD, PRE, INJ_EN, OE, TRIM ^                                                        |
   |    +-----------------------------------------------------------------+               |
   +--->| ctrl (SystemVerilog): sequencer on REF, Gray edge counters on CNT |<------------+
 EN --->|                                                                  |--> READY, CAL_OK
        +-----------------------------------------------------------------+
```

| block | file | what it is |
|---|---|---|
| std | `cells/raplock_std.spice` | REF to INJP/INJN: one gated REF gate, split by a transmission gate and a NOR into two chains of identical NORs |
| dac | `cells/raplock_dac.spice` | 6-bit binary current-mirror trim DAC that starves the ring (units one by one), two-stage bias with nothing biased in power-down, ring pfets at 1.44 x the nfets' current |
| ring | `cells/raplock_ring.spice` | seven current-starved inverter pairs with a latch each, lvt switching pfets (never limiting the edge at 1.62 V, -40 C), push-pull injection on cell 0 (dummies on the others), PD/PRE preset |
| comb | `cells/raplock_comb.spice` | 7-push combiner: seven switches a side (l=0.4, for matching) into res_high_po loads, a cross-coupled pair that never holds |
| buf | `cells/raplock_buf.spice` | rail-to-rail buffer, integrated clock gate on the ungated clock, clock-free clear |
| top | `cells/raplock.spice` | the five blocks wired, with estimated 2 fF loads on the nets between blocks that are not drawn |
| layout | `layout/core.py` | one klayout.db script drawing `raplock_ring` (phase wires inside it, shielded from each other by VSS wires, to pins that meet the combiner by abutment) and `raplock_comb`; `make layout` writes the GDS under `build/layout/` and the PNGs below; `make balance` prints each ring cell's P and N node capacitance and the couplings between phases in the extraction (`raplock/pnbalance.py`) |
| ctrl | `rtl/raplock_ctrl.sv` | wake-up sequencer, SAR and neighbour window, CNT edge counters (a two-flop Johnson ring on each edge and two 6-bit Gray counters of its cycles); runs inside ngspice via d_cosim |
| model | `raplock/model.py`, `raplock/search.py` | the behavioural model (trim curve, Adler lock, the injected cell's share, spurs from the edge train, detuning range, settling and wake time) and the logic's search in Python; the `model` bench fits it at each corner from transistor block runs (`raplock/model_bench.py`) |
| flow | `flow/run.sh` | the kit's stock OpenROAD flow (sky130hd) on `raplock_ctrl`, timed after route at a slow and a fast corner with a 5% derate |

## Wake-up timeline

Counted from EN rising, in REF cycles (31.25 ns), as `rtl/raplock_ctrl.sv` does it (the same
table as the datasheet's). The architecture's plan had a 32-cycle injection wait and 5.78 us (4%
margin to the 6 us row); the wait is now 16 cycles, set at 4.5 times the worst settling measured
on transistors when it was chosen (3.5 REF periods from PRE's release), for a project row
`ready_time` of at most 5.4 us (10% margin, DR-17).

| step | REF cycles | time |
|---|---|---|
| EN synchronised (two flops on REF), the sequencer leaves OFF and releases PD on the third REF edge after EN | 3 | 0.09 us |
| start-up wait, less the first window's settling (ring start-up row: 200 ns) | 6 | 0.19 us |
| six search windows, each 2 settle + 16 count + 2 synchroniser | 120 | 3.75 us |
| neighbour window | 20 | 0.63 us |
| PRE: ring preset with injection on, released on a REF edge (DR-14) | 1 | 0.03 us |
| injection wait INJ_WAIT | 16 | 0.50 us |
| OE; gate opens on the 3rd ungated edge; OEQ synchronised; READY | 3 | 0.09 us |
| total | 169 | 5.28 us |

The first step's three cycles hold the wait from EN to the first REF edge, between 0 and 1
cycle, so READY rises 168 to 169 cycles after EN (5.25 to 5.28 us) with the logic's own gate
delay on top; the model's worst case is 169 cycles, 5.281 us. In the wake bench EN rises 0.57 of
a cycle before a REF edge, and READY rose 5.268 us after EN (168.57 cycles) at all five corners
(CI run of 3143fb0, transistors with the ring and combiner extracted; there the dac settled in
30.8 ns or less after a TRIM step, `code_settle`, within the windows' 2 settling cycles, and
`lock_settle` read 0.51 to 1.52 REF periods, within INJ_WAIT).

The layout of the core (`make layout`; `doc/raplock_ring.png`, `doc/raplock_comb.png`):

![raplock_ring](doc/raplock_ring.png)
![raplock_comb](doc/raplock_comb.png)

## Results

From one `.ci/run` on a clean clone of commit 3143fb0 with an empty HOME (8 cores, 1739 s,
152.4 core-minutes; the clone lay outside the project's folder, so `signoff run` printed its lock
comparison N/A, and `signoff lock` in the project passes; `signoff run signoff/raplock.toml` ended
SIGNOFF OPEN, 34 of 35 spec items met, the miss in `signoff/pending`; its three planted faults
caught). Transistors: `raplock_ring` and `raplock_comb` drawn and extracted (capacitance only,
`layout/core.py`); `raplock_std`, `raplock_dac` and `raplock_buf` from their hand-written
netlists with 2 fF estimated wire loads; the logic in the loop through d_cosim in the wake bench,
bench sources in the lock bench. The table is printed by `python3 -m raplock.results` from that
run's `build/signoff/raplock` folder; its last column names the netlists that each run folder's
`cells.spice` holds (signoff's own values.csv labels every figure "schematic", pending row
`values_netlist_label`), or the model, logic or flow. `doc/datasheet.md` gives each row's margin.
Every bench that drives REF drives an ideal 32 MHz pulse of 50.0% duty with 0.5 ns edges through
500 ohm; a REF buffered by a standard cell (about 50.5% at the pin) leaves much less spur margin
and brings the spread at ss_cold close to its 8% limit (issue 26's runs: transistors, extracted
ring and combiner, not in CI; REF's duty and IBIAS's tolerance: the datasheet's pin and bias
tables). The commits after 3143fb0 change notes, documents and comments only.

| row | limit | figure at each corner (or mismatch sample) | netlists |
|---|---|---|---|
| function_tt | >= 112 <= 112 cycles | tt: 112 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| function | >= 112 <= 112 cycles | tt: 112; ss_cold: 112; ff_hot: 112; ff_cold: 112; ss_hot: 112 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| period_error | <= 0.1 % | tt: 0.0004637; ss_cold: 0.00016; ff_hot: 7.226e-05; ff_cold: 3.302e-05; ss_hot: 0.0001311 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| free_run_error | <= 2 % | tt: 0.1585; ss_cold: 0.21; ff_hot: 0.08739; ff_cold: 0.1718; ss_hot: 0.09962 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| wake_time | <= 6 us | tt: 5.281; ss_cold: 5.281; ff_hot: 5.281; ff_cold: 5.281; ss_hot: 5.281 | model |
| spur | >= 18 dB below carrier | tt: 38.24; ss_cold: 58.56; ff_hot: 35.74; ff_cold: 44.82; ss_hot: 35.12 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| subperiod_spread | <= 8 % of period | tt: 3.586; ss_cold: 2.816; ff_hot: 2.245; ff_cold: 1.73; ss_hot: 1.974 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| subperiod_spread_mismatch | <= 8 % of period | tt sample 1: 8.104; tt sample 2: 4.433; tt sample 3: 2.419; tt sample 4: 3.485; tt sample 5: 4.612; tt sample 6: 6.317; tt sample 7: 4.136; tt sample 8: 5.458; tt sample 9: 2.775; tt sample 10: 4.985 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| detune_range | >= 2.5 % of reference | tt: 15.16; ss_cold: 15.63; ff_hot: 14.81; ff_cold: 15.56; ss_hot: 15.79 | model |
| supply_current | <= 0.75 mA | tt: 0.6762 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| powerdown_current | <= 2 uA | ff_hot: 1.09 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| spur_stretch | >= 25 dB below carrier | tt: 38.24 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| detune_range_stretch | >= 4 % of reference | tt: 15.16; ss_cold: 15.63; ff_hot: 14.81; ff_cold: 15.56; ss_hot: 15.79 | model |
| model_agreement | <= 3 dB | tt: 0.1321 | model |
| ring_startup | <= 200 ns | tt: 109; ss_cold: 108.8; ff_hot: 117.8; ff_cold: 115.1; ss_hot: 111.1 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| logic_bench | <= 0 failures | tt: 0 | logic (Verilator, Icarus) |
| logic_reset | <= 0 outputs | tt: 0 | logic (Verilator, Icarus) |
| flow_setup_slack | >= 0 ns | tt: 0.7796 | OpenROAD flow |
| flow_hold_slack | >= 0 ns | tt: 0.2003 | OpenROAD flow |
| flow_route_violations | <= 0 violations | tt: 0 | OpenROAD flow |
| first_pulse | >= 45 % of period | tt: 50.24; ss_cold: 45.99; ff_hot: 52.14; ff_cold: 49.85; ss_hot: 49.43 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| cnt_quiet | <= 0 edges | tt: 0; ss_cold: 0; ff_hot: 0; ff_cold: 0; ss_hot: 0 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| gate_close | <= 40 ns | tt: 24.98; ss_cold: 30.91; ff_hot: 22.5; ff_cold: 30.16; ss_hot: 20.64 | extracted comb; schematic buf |
| gate_no_runt | >= 45 % of period | tt: 51.47; ss_cold: 48.22; ff_hot: 52.79; ff_cold: 51.14; ss_hot: 51.47 | extracted comb; schematic buf |
| buf_start | <= 100 ns | tt: 21.53; ss_cold: 30.94; ff_hot: 21.33; ff_cold: 21.41; ss_hot: 21.88 | extracted comb; schematic buf |
| lock_settle | <= 16 reference periods | tt: 0.5109; ss_cold: 0.5186; ff_hot: 0.5066; ff_cold: 0.5063; ss_hot: 1.517 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| ready_time | <= 5.4 us | tt: 5.268; ss_cold: 5.268; ff_hot: 5.268; ff_cold: 5.268; ss_hot: 5.268 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| sleep_current | <= 2 uA | tt: 0.04526; ss_cold: 0.02678; ff_hot: 1.129; ff_cold: 0.03298; ss_hot: 0.06148 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| clk_min_high | >= 45 % of period | tt: 49.91; ss_cold: 45.96; ff_hot: 52.1; ff_cold: 49.66; ss_hot: 49.34 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| clk_min_high_mismatch | >= 45 % of period | tt sample 1: 53.01; tt sample 2: 52.35; tt sample 3: 51.32; tt sample 4: 53.25; tt sample 5: 47.35; tt sample 6: 49.93; tt sample 7: 53.21; tt sample 8: 54.13; tt sample 9: 51.83; tt sample 10: 49.82 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| code_settle | <= 62.5 ns | tt: 26.84; ss_cold: 24.85; ff_hot: 26.86; ff_cold: 20.94; ss_hot: 30.8 | extracted ring, comb; schematic dac_unit, dac, buf |
| trim_span_low | >= 3 LSB | tt: 27.18; ss_cold: 21.3; ff_hot: 52.46; ff_cold: 45.08; ss_hot: 23.51 | extracted ring, comb; schematic dac_unit, dac, buf |
| trim_span_high | >= 3 LSB | tt: 35.82; ss_cold: 41.7; ff_hot: 10.54; ff_cold: 17.92; ss_hot: 39.49 | extracted ring, comb; schematic dac_unit, dac, buf |
| trim_dnl_carry | <= 0.25 LSB | tt: 0.001539; ss_cold: 0.02258; ff_hot: 0.0005999; ff_cold: 0.003167; ss_hot: 0.006428 | extracted ring, comb; schematic dac_unit, dac, buf |
| inj_shift | >= -0.3 <= 0.3 % | tt: 0.001563; ss_cold: 0.003303; ff_hot: 0.008668; ff_cold: 0.001787; ss_hot: -0.001377 | extracted ring, comb; schematic dac_unit, dac, buf |
| detune_range_tt | >= 2.5 % of reference | tt: 15.16 | model |
| flow_unregistered_outputs | <= 0 outputs | tt: 0 | OpenROAD flow |

detune_range and its stretch and tt rows are where the model stops, its modelled cell 0 interval
reaching zero (at every corner: `signoff sim` of the model bench on 3143fb0's circuit), not where
the spur reaches 18 dB below the carrier or where lock is lost; on transistors the spur was
measured at +/-2.5% at the five corners and to +/-4% at tt only (the datasheet's integration
rules), and a ring detuned by 12.7% did not lock (issue 26's run).

Not met (in `signoff/pending`): subperiod_spread_mismatch at one of the ten samples, 8.104%
(sample 1 at its lower code; the other nine 2.42 to 6.32% at their worse code). The spread at
the five corners, 13.39% at ss_cold before, is now 1.73 to 3.59%: the ring's switching pfets and
cell 0's pull-ups are pfet_01v8_lvt (notes/spread-cell.md), the combiner's switches longer
(notes/comb-switch-matching.md), and the ring's phase wires shielded from each other
(notes/layout-ring-redraw.md); each CLK edge's mismatch sigma fell from 42.3 to 30.7 ps
(notes/variance-budget.md), and what is left is mostly the ring cells' lvt starve pfet, which
could not grow without the trim losing the corners (notes/spread-extracted.md, attempts 8 to 11).
CI took 152.4 core-minutes against issue 17's bound of 150; every bench stayed within its row of
the architecture's CI budget (wake 53.4 of 60, lock 42.9 of 45). The CI run of 1b8ecf4 printed
the same table on a machine about three times slower per core: 450.7 core-minutes and 4845 s,
with wake, lock, codestep and startup over their budget rows (pending row `ci_time`,
`notes/bench-run-times.md`). The
drawn blocks' own sign-off (`signoff/raplock_ring.toml`, `signoff/raplock_comb.toml`: DRC, LVS,
extraction, one row each, the ring's LVS fault) and the crossing corners' row
(`signoff/raplock_crossings.toml`: std_skew) ended `SIGNOFF PASS` in both runs. Run times of
every bench: `notes/bench-run-times.md`.

## On a fresh machine

The flow needs ngspice 45 (with XSPICE and d_cosim), Verilator, Icarus Verilog, OpenROAD and
Yosys with OpenROAD-flow-scripts in `$FLOW_HOME`, make, g++,
Python 3 with the packages in `requirements.txt`, the SKY130 kit under `$PDK_ROOT/sky130A`,
and `signoff`, the project's sign-off tool (`signoff help`). Only a last line `SIGNOFF PASS`
from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which is not a sign-off.

One wake-up at typical, with the logic in the loop. It installs the Python packages of
`requirements.txt`, builds the logic model and draws the core first, then prints the wake bench's
figures (11 to 17 minutes on one core):

    make wake

The tests. They install the same packages, build the logic model from source and draw the core,
run the Python and logic tests, then `signoff run` on each configuration in `signoff/`, whole, and
print `signoff/pending`:

    make test

Both were run in a clean clone with an empty HOME. `.ci/run` installs the system packages too
(apt and pip), runs `make test`, and prints its wall time, cores and core-minutes (the CPU time of
every process it started) and its five longest simulation runs.

## Where things are

`cells/` the blocks, `rtl/` the logic, `benches/` the ngspice decks (`benches/blocks/` are the
blocks' own design decks; `detune.sp` and `jitter.sp` run outside CI), `raplock/` the
measurements (`measure.py`), the benches' figure scripts (`post.py`), the model
(`model.py`, `model_bench.py`), the logic's search and its bench (`search.py`, `logic_bench.py`),
the flow's reports (`flow.py`), the results tables (`results.py`) and the datasheet's plots
(`plots.py`), `flow/` the OpenROAD script and SDC, `signoff/` the sign-off configurations (the
IP, the two drawn blocks, and the crossing corners of `signoff/raplock_crossings.toml`), the
locked limits and the pending list, `tests/` the Python and logic tests, the planted faults
(`tests/faults/`) and the test inputs (`tests/cases/`), `notes/` one note per design failure met,
with its cause and fix, and the design notes of each block and deck, `doc/datasheet.md` the
datasheet and `doc/design_review.rst` the review table.

Two long runs are make targets with their results in `notes/long-runs.md`: `make spur-detune`
(the spur against detuning on transistors at tt, -4% to +4%) and `make mismatch100` (the
sub-period spread on 100 mismatch samples of the lock bench).
