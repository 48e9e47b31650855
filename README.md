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

From one `.ci/run` on a clean clone of commit d59db0e with an empty HOME (8 cores; `signoff run
signoff/raplock.toml` took 1673 s of it). Transistors: `raplock_ring` and `raplock_comb` drawn
and extracted (capacitance only, `layout/core.py`), `raplock_std`, `raplock_dac` and
`raplock_buf` from their hand-written netlists with 2 fF estimated wire loads; the logic in the
loop through d_cosim. Every figure is the run's `build/signoff/raplock/spec/values.csv`; the
limit is the specification's (or the project's own row, in `signoff/raplock.toml`). Rows that
fail stand in `signoff/pending` with their cause; that run ended `SIGNOFF FAIL` only because
`signoff/pending` still held rows that had come to pass, since removed.

| row | limit | figure at each corner (or mismatch sample) |
|---|---|---|
| function_tt | >= 112 <= 112 cycles | tt: 112 |
| function | >= 112 <= 112 cycles | tt: 112; ss_cold: 112; ff_hot: 112; ff_cold: 112; ss_hot: 112 |
| period_error | <= 0.1 % | tt: 0.0007607; ss_cold: 0.000123; ff_hot: 8.662e-05; ff_cold: 0.0001219; ss_hot: 0.0001552 |
| free_run_error | <= 2 % | tt: 0.04399; ss_cold: 0.08346; ff_hot: 0.3209; ff_cold: 0.1506; ss_hot: 0.2549 |
| spur | >= 18 dB below carrier | tt: 26.71; ss_cold: 24.11; ff_hot: 27.16; ff_cold: 23.47; ss_hot: 30.61 |
| subperiod_spread | <= 8 % of period | tt: 8.782; ss_cold: 11.65; ff_hot: 8.351; ff_cold: 6.935; ss_hot: 13.45 |
| subperiod_spread_mismatch | <= 8 % of period | tt sample 1: 11.82; tt sample 2: 8.839; tt sample 3: 4.315; tt sample 4: 7.999; tt sample 5: 15.23; tt sample 6: 5.557; tt sample 7: 10.83; tt sample 8: 7.848; tt sample 9: 5.01; tt sample 10: 11.99 |
| supply_current | <= 0.75 mA | tt: 0.547 |
| powerdown_current | <= 2 uA | ff_hot: 2.106 |
| spur_stretch | >= 25 dB below carrier | tt: 26.71 |
| ring_startup | <= 200 ns | tt: 67.51; ss_cold: 70.98; ff_hot: 73.66; ff_cold: 78.84; ss_hot: 63.8 |
| first_pulse | >= 45 % of period | tt: 49.94; ss_cold: 45; ff_hot: 51.97; ff_cold: 50.25; ss_hot: 49.78 |
| cnt_quiet | <= 0 edges | tt: 0; ss_cold: 0; ff_hot: 0; ff_cold: 0; ss_hot: 0 |
| gate_close | <= 40 ns | tt: 24.96; ss_cold: 30.88; ff_hot: 22.48; ff_cold: 30.14; ss_hot: 20.61 |
| gate_no_runt | >= 45 % of period | tt: 50.98; ss_cold: 47.85; ff_hot: 52.62; ff_cold: 51.02; ss_hot: 51.27 |
| buf_start | <= 100 ns | tt: 17.06; ss_cold: 21.96; ff_hot: 16.89; ff_cold: 16.95; ss_hot: 17.33 |
| lock_settle | <= 16 reference periods | tt: 2.544; ss_cold: 3.548; ff_hot: 2.538; ff_cold: 1.537; ss_hot: 4.548 |
| ready_time | <= 5.4 us | tt: 5.268; ss_cold: 5.268; ff_hot: 5.268; ff_cold: 5.268; ss_hot: 5.268 |
| sleep_current | <= 2 uA | tt: 2.175; ss_cold: 1.679; ff_hot: 3.908; ff_cold: 2.16; ss_hot: 2.236 |
| code_settle | <= 62.5 ns | tt: 28.93; ss_cold: 35.99; ff_hot: 29.51; ff_cold: 30.43; ss_hot: 35.67 |
| trim_span_low | >= 3 LSB | tt: 27.01; ss_cold: 48.4; ff_hot: 37.11; ff_cold: 46.52; ss_hot: 18.56 |
| trim_span_high | >= 3 LSB | tt: 35.99; ss_cold: 14.6; ff_hot: 25.89; ff_cold: 16.48; ss_hot: 44.44 |
| trim_dnl_carry | <= 0.25 LSB | tt: 0.006809; ss_cold: 0.001138; ff_hot: 0.01895; ff_cold: 0.004841; ss_hot: 0.008737 |

Not met (in `signoff/pending`): subperiod_spread at tt, ss_cold, ff_hot, ss_hot;
subperiod_spread_mismatch (5 of 10 samples over 8%); first_pulse at ss_cold (44.998%);
powerdown_current (2.106 uA at ff_hot); sleep_current (4 of 5 corners). Not built yet (model
issue): the model rows, the logic's bench and reset rows, the flow rows. The drawn blocks'
own sign-off (`signoff/raplock_ring.toml`, `signoff/raplock_comb.toml`: DRC, LVS, extraction,
one row each, the ring's LVS fault) ended `SIGNOFF PASS` in the same run.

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
