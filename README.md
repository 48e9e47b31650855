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

From one `.ci/run` on a clean clone of commit 4c1cb80 with an empty HOME (8 cores, 2041 s;
`signoff run signoff/raplock.toml` took 1985 s of it, its spec rows 20 of 30 met, SIGNOFF OPEN with
every failing row in `signoff/pending`). Transistors: `raplock_ring` and `raplock_comb` drawn and
extracted (capacitance only, `layout/core.py`); `raplock_std`, `raplock_dac` and `raplock_buf` from
their hand-written netlists with 2 fF estimated wire loads; the logic in the loop through d_cosim.
signoff's values.csv labels every figure "schematic"; the ring and combiner in these runs are the
extracted ones (signoff's [[cell]] layout keys in `signoff/raplock.toml`). The table is printed by
`python3 -m raplock.results` from that run's `build/signoff/raplock/spec/values.csv`; each limit is
the specification's or the project's own row in `signoff/raplock.toml`.

| row | limit | figure at each corner (or mismatch sample) |
|---|---|---|
| function_tt | >= 112 <= 112 cycles | tt: 112 |
| function | >= 112 <= 112 cycles | tt: 112; ss_cold: 112; ff_hot: 112; ff_cold: 112; ss_hot: 112 |
| period_error | <= 0.1 % | tt: 0.0001412; ss_cold: 0.0001435; ff_hot: 0.0004473; ff_cold: 5.942e-06; ss_hot: 1.098e-05 |
| free_run_error | <= 2 % | tt: 0.1318; ss_cold: 0.07218; ff_hot: 0.6682; ff_cold: 0.4742; ss_hot: 0.3116 |
| spur | >= 18 dB below carrier | tt: 40.69; ss_cold: 29.84; ff_hot: 39.51; ff_cold: 29.8; ss_hot: 36.95 |
| subperiod_spread | <= 8 % of period | tt: 2.468; ss_cold: 12.02; ff_hot: 3.584; ff_cold: 4.738; ss_hot: 4.176 |
| subperiod_spread_mismatch | <= 8 % of period | tt sample 1: 3.556; tt sample 2: 2.415; tt sample 3: 9.71; tt sample 4: 3.393; tt sample 5: 7.127; tt sample 6: 6.782; tt sample 7: 9.672; tt sample 8: 4.459; tt sample 9: 1.963; tt sample 10: 8.341 |
| supply_current | <= 0.75 mA | tt: 0.654 |
| powerdown_current | <= 2 uA | ff_hot: 0.8053 |
| spur_stretch | >= 25 dB below carrier | tt: 40.69 |
| ring_startup | <= 200 ns | tt: 111.4; ss_cold: 115.2; ff_hot: 118.8; ff_cold: 117.3; ss_hot: 113.4 |
| first_pulse | >= 45 % of period | tt: 50.72; ss_cold: 47.06; ff_hot: 53.13; ff_cold: 50.83; ss_hot: 50.57 |
| cnt_quiet | <= 0 edges | tt: 0; ss_cold: 0; ff_hot: 0; ff_cold: 0; ss_hot: 0 |
| gate_close | <= 40 ns | tt: 24.96; ss_cold: 30.88; ff_hot: 22.48; ff_cold: 30.14; ss_hot: 20.61 |
| gate_no_runt | >= 45 % of period | tt: 51.47; ss_cold: 48.06; ff_hot: 52.86; ff_cold: 51.3; ss_hot: 51.55 |
| buf_start | <= 100 ns | tt: 17.08; ss_cold: 22.01; ff_hot: 16.92; ff_cold: 16.97; ss_hot: 17.38 |
| lock_settle | <= 16 reference periods | tt: 0.5181; ss_cold: 0.5287; ff_hot: 0.5114; ff_cold: 0.5125; ss_hot: 0.5224 |
| ready_time | <= 5.4 us | tt: 5.268; ss_cold: 5.268; ff_hot: 5.268; ff_cold: 5.268; ss_hot: 5.268 |
| sleep_current | <= 2 uA | tt: 0.02749; ss_cold: 0.01317; ff_hot: 0.8283; ff_cold: 0.02071; ss_hot: 0.03752 |
| code_settle | <= 62.5 ns | tt: 27.09; ss_cold: 23.64; ff_hot: 29.37; ff_cold: 25.85; ss_hot: 31.3 |
| trim_span_low | >= 3 LSB | tt: 27.24; ss_cold: 45.93; ff_hot: 40.52; ff_cold: 38.41; ss_hot: 27.93 |
| trim_span_high | >= 3 LSB | tt: 35.76; ss_cold: 17.07; ff_hot: 22.48; ff_cold: 24.59; ss_hot: 35.07 |
| trim_dnl_carry | <= 0.25 LSB | tt: 0.01265; ss_cold: 0.0148; ff_hot: 0.008182; ff_cold: 0.007025; ss_hot: 0.001877 |

Not met (in `signoff/pending`): subperiod_spread at ss_cold (12.02%; seven attempts in
`notes/wake-spread.md`); subperiod_spread_mismatch (3 of 10 samples over 8%: 8.34, 9.67, 9.71%).
Not built yet (model issue): the model rows, the logic's bench and reset rows, the flow rows. The
drawn blocks' own sign-off (`signoff/raplock_ring.toml`, `signoff/raplock_comb.toml`: DRC, LVS,
extraction, one row each, the ring's LVS fault) ended `SIGNOFF PASS` in the same run. CI took
2041 s, over its 30-minute aim (row `ci_time` in `signoff/pending`); a second `.ci/run` on a clean
clone of 168dda0 (docs and notes changed since) gave the same figures in 2507 s.

## On a fresh machine

The flow needs ngspice 45 (with XSPICE and d_cosim), Verilator, Icarus Verilog, make, g++,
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
blocks' own design decks), `raplock/` the measurements (`measure.py`), the benches' figure
scripts (`post.py`) and the results table (`results.py`), `signoff/` the sign-off configurations
(the IP, the two drawn blocks, and the crossing corners of `signoff/raplock_crossings.toml`), the
locked limits and the pending list, `tests/` the Python and logic tests, `notes/` one note per
design failure met, with its cause and fix, and the design notes of each block and deck,
`doc/design_review.rst` the review table.
