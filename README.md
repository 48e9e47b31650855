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
| top | `cells/raplock.spice` | the five blocks wired, with the estimated phase-wire loads |
| ctrl | `rtl/raplock_ctrl.sv` | wake-up sequencer, SAR and neighbour window, Gray edge counters; runs inside ngspice via d_cosim |

## Results

RESULTS_TABLE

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
