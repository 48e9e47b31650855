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
| ring | `cells/raplock_ring.spice` | seven current-starved inverter pairs with a latch each, push-pull injection on cell 0 (dummies on the others), PD/PRE preset |
| comb | `cells/raplock_comb.spice` | 7-push combiner: seven switches a side into res_high_po loads, a cross-coupled pair that never holds |
| buf | `cells/raplock_buf.spice` | rail-to-rail buffer, integrated clock gate on the ungated clock, clock-free clear |
| top | `cells/raplock.spice` | the five blocks wired, with estimated 2 fF loads on the nets between blocks that are not drawn |
| layout | `layout/core.py` | one klayout.db script drawing `raplock_ring` (phase wires inside it, to pins that meet the combiner by abutment) and `raplock_comb`; `make layout` writes the GDS under `build/layout/` and the PNGs below; `make balance` prints each ring cell's P and N node capacitance in the extraction (`raplock/pnbalance.py`) |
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
(CI run of c0e9f88, transistors with the ring and combiner extracted; there the dac settled in
32.3 ns or less after a TRIM step, `code_settle`, within the windows' 2 settling cycles, and
`lock_settle` read 0.51 to 0.53 REF periods, within INJ_WAIT).

The layout of the core (`make layout`; `doc/raplock_ring.png`, `doc/raplock_comb.png`):

![raplock_ring](doc/raplock_ring.png)
![raplock_comb](doc/raplock_comb.png)

## Results

From one `.ci/run` on a clean clone of commit c0e9f88 with an empty HOME (8 cores, 1429 s,
125.9 core-minutes; `signoff run signoff/raplock.toml` ended SIGNOFF OPEN, 31 of 33 spec items
met, the two misses in `signoff/pending`; its three planted faults caught). A second run on
95f4390 (a measurement fix since) printed the same table to every digit shown (1453 s, 126.4
core-minutes). Transistors:
`raplock_ring` and `raplock_comb` drawn and extracted (capacitance only, `layout/core.py`);
`raplock_std`, `raplock_dac` and `raplock_buf` from their hand-written netlists with 2 fF
estimated wire loads; the logic in the loop through d_cosim in the wake bench, bench sources in
the lock bench. The table is printed by `python3 -m raplock.results` from that run's
`build/signoff/raplock` folder; its last column names the netlists that each run folder's
`cells.spice` holds (signoff's own values.csv labels every figure "schematic", pending row
`values_netlist_label`), or the model, logic or flow. `doc/datasheet.md` gives each row's margin.

| row | limit | figure at each corner (or mismatch sample) | netlists |
|---|---|---|---|
| function_tt | >= 112 <= 112 cycles | tt: 112 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| function | >= 112 <= 112 cycles | tt: 112; ss_cold: 112; ff_hot: 112; ff_cold: 112; ss_hot: 112 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| period_error | <= 0.1 % | tt: 0.0002709; ss_cold: 0.0001102; ff_hot: 0.0001886; ff_cold: 1.439e-05; ss_hot: 1.764e-05 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| free_run_error | <= 2 % | tt: 0.1187; ss_cold: 0.3586; ff_hot: 0.1047; ff_cold: 0.4715; ss_hot: 0.1826 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| wake_time | <= 6 us | tt: 5.281; ss_cold: 5.281; ff_hot: 5.281; ff_cold: 5.281; ss_hot: 5.281 | model |
| spur | >= 18 dB below carrier | tt: 40.26; ss_cold: 31.17; ff_hot: 39.49; ff_cold: 29.4; ss_hot: 37.02 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| subperiod_spread | <= 8 % of period | tt: 2.488; ss_cold: 13.39; ff_hot: 1.374; ff_cold: 4.83; ss_hot: 5.911 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| subperiod_spread_mismatch | <= 8 % of period | tt sample 1: 4.223; tt sample 2: 4.193; tt sample 3: 6.411; tt sample 4: 7.751; tt sample 5: 7.575; tt sample 6: 5.131; tt sample 7: 8.196; tt sample 8: 3.898; tt sample 9: 7.044; tt sample 10: 4.873 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| detune_range | >= 2.5 % of reference | tt: 16.42; ss_cold: 17.51; ff_hot: 15.01; ff_cold: 15.44; ss_hot: 17.1 | model |
| supply_current | <= 0.75 mA | tt: 0.6593 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| powerdown_current | <= 2 uA | ff_hot: 0.8057 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| spur_stretch | >= 25 dB below carrier | tt: 40.26 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| detune_range_stretch | >= 4 % of reference | tt: 16.42; ss_cold: 17.51; ff_hot: 15.01; ff_cold: 15.44; ss_hot: 17.1 | model |
| model_agreement | <= 3 dB | tt: 0.2268 | model |
| ring_startup | <= 200 ns | tt: 111.5; ss_cold: 115.3; ff_hot: 119; ff_cold: 117.4; ss_hot: 113.5 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| logic_bench | <= 0 failures | tt: 0 | logic (Verilator, Icarus) |
| logic_reset | <= 0 outputs | tt: 0 | logic (Verilator, Icarus) |
| flow_setup_slack | >= 0 ns | tt: 0.7796 | OpenROAD flow |
| flow_hold_slack | >= 0 ns | tt: 0.2003 | OpenROAD flow |
| flow_route_violations | <= 0 violations | tt: 0 | OpenROAD flow |
| first_pulse | >= 45 % of period | tt: 50.73; ss_cold: 46.8; ff_hot: 52.55; ff_cold: 50.92; ss_hot: 50.46 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| cnt_quiet | <= 0 edges | tt: 0; ss_cold: 0; ff_hot: 0; ff_cold: 0; ss_hot: 0 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| gate_close | <= 40 ns | tt: 24.98; ss_cold: 30.91; ff_hot: 22.5; ff_cold: 30.16; ss_hot: 20.64 | extracted comb; schematic buf |
| gate_no_runt | >= 45 % of period | tt: 51.47; ss_cold: 48.15; ff_hot: 52.86; ff_cold: 51.26; ss_hot: 51.55 | extracted comb; schematic buf |
| buf_start | <= 100 ns | tt: 17.08; ss_cold: 22.01; ff_hot: 16.92; ff_cold: 16.97; ss_hot: 17.38 | extracted comb; schematic buf |
| lock_settle | <= 16 reference periods | tt: 0.5176; ss_cold: 0.5271; ff_hot: 0.5114; ff_cold: 0.5124; ss_hot: 0.5222 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| ready_time | <= 5.4 us | tt: 5.268; ss_cold: 5.268; ff_hot: 5.268; ff_cold: 5.268; ss_hot: 5.268 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| sleep_current | <= 2 uA | tt: 0.04262; ss_cold: 0.02417; ff_hot: 0.8457; ff_cold: 0.03302; ss_hot: 0.0535 | extracted ring, comb; schematic std, dac_unit, dac, buf |
| code_settle | <= 62.5 ns | tt: 28.51; ss_cold: 26.02; ff_hot: 31.9; ff_cold: 22.59; ss_hot: 32.25 | extracted ring, comb; schematic dac_unit, dac, buf |
| trim_span_low | >= 3 LSB | tt: 27.23; ss_cold: 45.94; ff_hot: 40.51; ff_cold: 38.41; ss_hot: 27.93 | extracted ring, comb; schematic dac_unit, dac, buf |
| trim_span_high | >= 3 LSB | tt: 35.77; ss_cold: 17.06; ff_hot: 22.49; ff_cold: 24.59; ss_hot: 35.07 | extracted ring, comb; schematic dac_unit, dac, buf |
| trim_dnl_carry | <= 0.25 LSB | tt: 0.0008598; ss_cold: 0.007704; ff_hot: 0.006276; ff_cold: 0.001534; ss_hot: 0.01036 | extracted ring, comb; schematic dac_unit, dac, buf |
| inj_shift | >= -0.3 <= 0.3 % | tt: -0.006743; ss_cold: -0.006246; ff_hot: 0.004362; ff_cold: -0.002167; ss_hot: 0.003224 | extracted ring, comb; schematic dac_unit, dac, buf |
| detune_range_tt | >= 2.5 % of reference | tt: 16.42 | model |
| flow_unregistered_outputs | <= 0 outputs | tt: 0 | OpenROAD flow |

Not met (in `signoff/pending`): subperiod_spread at ss_cold (13.39%; seven attempts in
`notes/wake-spread.md`, DR-24), and subperiod_spread_mismatch at one of the ten samples (8.196%,
sample 7 at its upper code; the others 3.90 to 7.75%): merging the dac's units
(`notes/dac-units-merged.md`) gave the ten samples new mismatch draws, where the old ones gave
2.49 to 7.44%; the 100-sample run (`make mismatch100`, extracted ring and combiner, `notes/long-runs.md`)
spread 2.56 to 10.77% on 99 samples, 15 over 8%. The drawn blocks' own sign-off (`signoff/raplock_ring.toml`,
`signoff/raplock_comb.toml`: DRC, LVS, extraction, one row each, the ring's LVS fault) and the
crossing corners' row (`signoff/raplock_crossings.toml`: std_skew) ended `SIGNOFF PASS` in the
same run. Run times of every bench: `notes/bench-run-times.md`.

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
