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
| std | `cells/raplock_std.spice` | REF to INJP/INJN: one gated input inverter, then an inverter and a matched transmission gate |
| dac | `cells/raplock_dac.spice` | 6-bit binary current-mirror trim DAC that starves the ring (units one by one) |
| ring | `cells/raplock_ring.spice` | seven current-starved inverter pairs with a latch each, injection on cell 0, PD/PRE preset |
| comb | `cells/raplock_comb.spice` | 7-push combiner: seven switches a side into res_high_po loads, a cross-coupled pair that never holds |
| buf | `cells/raplock_buf.spice` | rail-to-rail buffer, integrated clock gate on the ungated clock, clock-free clear |
| top | `cells/raplock.spice` | the five blocks wired, with estimated 2 fF loads on the nets between blocks that are not drawn |
| layout | `layout/core.py` | one klayout.db script drawing `raplock_ring` (phase wires inside it, to pins that meet the combiner by abutment) and `raplock_comb`; `make layout` writes the GDS under `build/layout/` and the PNGs below |
| ctrl | `rtl/raplock_ctrl.sv` | wake-up sequencer, SAR and neighbour window, Gray edge counters; runs inside ngspice via d_cosim |

## Wake-up timeline

In REF cycles (31.25 ns), as `rtl/raplock_ctrl.sv` does it; READY is read 5.268 us after EN in
the wake bench at every corner where the IP wakes (last CI run). The architecture's plan had a
32-cycle injection wait and 5.78 us (4% margin to the 6 us row); the wait is now 16 cycles, 4.5
times the worst settling measured on transistors (`lock_settle`, at most 3.5 REF periods from
PRE's release), for a project row `ready_time` of at most 5.4 us (10% margin, DR-17).

| step | REF cycles | time |
|---|---|---|
| EN synchronised, sequencer leaves OFF | 3 | 0.09 us |
| start-up wait, less the first window's settling (ring start-up row: 200 ns) | 6 | 0.19 us |
| six SAR windows, each 2 settle + 16 count + 2 synchroniser (the dac settles in 42 ns or less, `codestep`) | 120 | 3.75 us |
| neighbour window | 20 | 0.63 us |
| PRE: ring preset with injection on, released on a REF edge (DR-14) | 1 | 0.03 us |
| injection wait INJ_WAIT | 16 | 0.50 us |
| OE; gate opens on the 3rd ungated edge; OEQ synchronised; READY | 3 | 0.09 us |
| total | 169 | 5.28 us |

The layout of the core (`make layout`; `doc/raplock_ring.png`, `doc/raplock_comb.png`):

![raplock_ring](doc/raplock_ring.png)
![raplock_comb](doc/raplock_comb.png)

## Results

All figures: transistors on the hand-written schematics with estimated wire loads (nothing is
drawn yet: rows that the specification asks on the extracted core run on the schematic until
then), from one `.ci/run` on a clean clone of commit 4c79503 (8 cores, 1620 s, `SIGNOFF OPEN`:
every failing row stands in `signoff/pending`). The tt column is that run's tt run (its
`spec/wake/tt/post.log`, `spec/startup/tt/post.log`, `spec/gateoff/tt/run.log`); `spec/table.md`
gives a row's worst figure only where every corner of it gave one. Margin is to the limit, at tt.

| row | limit | tt | margin at tt | the other corners (same run) | state |
|---|---|---|---|---|---|
| function_tt: CLK cycles in the last 16 REF periods | 112 | 112 | exact | - | met |
| function | 112 | 112 | exact | 112 at ff_hot, ff_cold, ss_hot; no wake-up at ss_cold | pending |
| period_error | <= 0.1 % | 0.00008 % | 0.0999 | <= 0.0003 % where locked | pending (ss_cold) |
| free_run_error | <= 2 % | 0.39 % | 1.61 | 0.27 to 0.56 % where locked | pending (ss_cold) |
| spur (+/-32 MHz) | >= 18 dBc | 43.3 dB | 25.3 dB | 38.8 to 43.2 dB; 22.9 dB at ss_hot | pending (ss_cold) |
| subperiod_spread | <= 8 % | 6.42 % | 1.58 | 3.4 to 4.2 % at ff; 20.9 % at ss_hot | pending |
| subperiod_spread_mismatch (10 samples, tt) | <= 8 % | 7.42 to 20.0 % | -12.0 | - | pending |
| supply_current (locked) | <= 0.75 mA | 0.452 mA | 0.298 mA | - | met |
| powerdown_current (ff_hot) | <= 2 uA | - | - | 1.078 uA at ff_hot (0.92 uA margin) | met |
| ring_startup | <= 200 ns | 174.3 ns | 25.7 ns | 140.6 to 197.8 ns (ff_hot: 2.2 ns margin) | met |
| spur_stretch (tt) | >= 25 dBc | 43.3 dB | 18.3 dB | - | stretch, met |
| wake_time, detune_range, model_agreement, detune_range_stretch | model | - | - | - | pending: no model yet |
| logic_bench, logic_reset, flow_* | logic | - | - | - | pending: not built yet |
| first_pulse (own, DR-4) | >= 45 % | 48.7 % | 3.7 | 48.6, 48.8 % at ff; 39.0 % at ss_hot | pending |
| cnt_quiet (own, DR-5) | 0 edges | 0 | - | 0 where locked | pending (ss_cold) |
| lock_settle (own, DR-14, review case 1) | <= 32 REF periods | 2.54 | 29.5 | 1.5 to 3.5 where locked | pending (ss_cold) |
| gate_close (own, DR-15, review case 2) | <= 40 ns | 32.1 ns | 7.9 ns | 24.2 ns at ff; no clock at ss_cold, ss_hot | pending |
| gate_no_runt (own, DR-15) | >= 45 % | 48.7 % | 3.7 | 48.3 % at ff; no clock at ss | pending |

Also printed at tt (same run): READY 5.768 us after EN, trim code 38 (223.1 MHz free-running),
+/-64 MHz spur 29.6 dB below the carrier, restart phase 193 degrees and locked phase 200
degrees of the reference period after PRE.

## On a fresh machine

The flow needs ngspice 45 (with XSPICE and d_cosim), Verilator, Icarus Verilog, make, g++,
Python 3 with the packages in `requirements.txt`, the SKY130 kit under `$PDK_ROOT/sky130A`,
and `signoff`, the project's sign-off tool (`signoff help`). Only a last line `SIGNOFF PASS`
from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which is not a sign-off.

One wake-up at typical, with the logic in the loop (builds the logic model first; prints the
wake bench's figures; about 10 minutes on one core):

    make wake

The tests: builds the logic model from source, runs the Python and logic tests, then
`signoff run` on each configuration in `signoff/`, whole, and prints `signoff/pending`:

    make test

`.ci/run` installs what the project uses (apt and pip), then runs `make test` and prints its wall
time and core count.

## Where things are

`cells/` the blocks, `rtl/` the logic, `benches/` the ngspice decks (`benches/blocks/` are the
blocks' own design decks), `raplock/` the measurements (`measure.py`) and the benches' figure
scripts (`post.py`), `signoff/` the sign-off configuration, its locked limits and the pending
list, `tests/` the Python and logic tests, `notes/` one note per design failure met, with its cause
and fix, `doc/design_review.rst` the review table.
