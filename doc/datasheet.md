# raplock datasheet

raplock is a 224 MHz clock multiplier for a low-power microcontroller on SKY130 (1.8 V devices,
1.62 to 1.98 V, -40 to 85 C). A 32 MHz reference injection-locks a seven-cell current-starved
pseudo-differential ring at its fundamental, and a 7-push combiner sums the seven phases of the
ring, one seventh of a period apart, into seven times the reference. At every wake-up a 6-bit
binary search first trims the ring's free-running frequency to within a few half-cycles of
224 MHz over 16 reference periods, and only then is injection turned on. The clock is back
5.27 us after enable, against 20 us or more for a charge-pump PLL on the same kit.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for every analog block |
| IBIAS | in | 10 uA into the pin (an NMOS diode in the dac) |
| REF | in | 32 MHz reference, 50% duty; may keep running in power-down |
| EN | in, logic | enable, asynchronous; low powers the IP down with or without a clock on REF |
| CLK | out | 224 MHz rail-to-rail core clock, up to 100 fF (the clock tree's root); low while gated or powered down |
| READY | out, logic | CLK is locked and running |
| CAL_OK | out, logic | the search landed within 3 half-cycles (1.3%) of the target |

Inside the IP the logic (`raplock_ctrl`) drives PD, PRE, INJ_EN, OE and TRIM[5:0] of the analog
blocks (`raplock`) and reads CNT (the ungated combiner clock, for the counters) and OEQ (the
clock gate's state).

## Supply and bias

| quantity | value | condition |
|---|---|---|
| supply current, locked | 0.659 mA | tt, CLK into 100 fF (row supply_current, limit 0.75 mA) |
| power-down current | 0.805 uA | ff_hot, REF running, IBIAS off (row powerdown_current, limit 2 uA) |
| current 500 ns after EN falls | 0.024 to 0.85 uA | five corners, REF stopped, IBIAS off (row sleep_current) |
| bias | 10 uA | into IBIAS, from the system's reference |

## Operation

EN rising starts the sequence on REF. The logic synchronises EN, releases PD, waits 8 reference
cycles for the ring to start, and runs six search windows and one neighbour window of 20 cycles
each (2 to settle after a TRIM change, 16 of counting, 2 of synchronisation). The counters count
CNT's rising and falling edges, so each window reads half-cycles (target 224). A count above the
target clears the bit under test. The neighbour window measures whichever of the code and the
code above lacks a count, and the nearer count wins, ties going to the lower code. The ring is
then preset with injection on (PRE) and released on a REF edge, so that locking starts near the
locked phase. OE rises 16 reference periods later, the clock gate opens on the third ungated
edge, and READY follows once OEQ shows the gate open.

| step | REF cycles | time |
|---|---|---|
| EN synchronised, PD released | 2 | 0.06 us |
| start-up wait, less the first window's settling | 6 | 0.19 us |
| six search windows and the neighbour window | 140 | 4.38 us |
| ring preset with injection on (PRE) | 1 | 0.03 us |
| injection wait | 16 | 0.50 us |
| OE, gate open, READY | 3 | 0.09 us |
| total | 168 | 5.25 us |

READY rose 5.268 us after EN in the wake bench at all five corners.

### Integration rules

- Hold EN low until VDD and IBIAS are up. EN may be held low from power-up; every output is
  defined (logic reset test).
- Use CLK only while READY is high. READY never rises when the search fails (CAL_OK low): then OE
  stays low, CLK stays low and the ring keeps running at the last code until EN falls.
- CAL_OK high means the chosen code's count was within 3 half-cycles of the target.
- To power down, drop EN. No clock is needed: EN low clears the sequencer and OE at once; the
  clock gate shuts by itself within 40 ns once its clock stops, and PD follows OEQ, so the analog
  blocks power down only once the gate is shut. REF may stop before or after EN falls, and IBIAS
  may be removed after EN.
- EN toggled in any state ends in power-down, and the next EN rising starts a clean wake-up.
- CNT toggles at up to 1.35 x 224 MHz during the search and is held low while the gate is open.

## Results

RESULTS_TABLE

## Plots

The plots are drawn by `python3 -m raplock.plots` from the run folders of the CI run named in
Results, and the spur plot's filled points from `make spur-detune` (notes/long-runs.md).

![CLK spectrum](clk_spectrum_tt.png)

The CLK spectrum at tt over the last 16 locked reference periods of the wake bench (exact
Fourier series of the edge train, transistors, extracted ring and combiner).

![Frequency against code](trim_curves.png)

Free-running CNT frequency against TRIM code at the five corners (the model bench's trim run:
codes 0, 16, 31, 32, 48 and 63 measured on transistors, lines the model's fit). Every corner
brackets 224 MHz with codes to spare at both ends.

![One wake-up](wakeup_tt.png)

One wake-up at tt, with the logic in the loop: TRIM through the six search windows and the
neighbour window, CNT's frequency cycle by cycle, and CLK once OE opens the gate.

![Spur against detuning](spur_detune_tt.png)

The +/-32 MHz and +/-64 MHz spurs against REF's detuning from the ring at tt: lines the model,
open squares the model bench's own locked runs, filled points the locked transistor runs of
`make spur-detune`, which the model was not fitted to. The +/-32 MHz spur (the specification's
row) follows the injected cell's share and the half-period asymmetry, not the detuning.

![raplock_ring](raplock_ring.png)
![raplock_comb](raplock_comb.png)

The drawn core: `raplock_ring` (cells folded 0, 6, 1, 5, 2, 4, 3, the fourteen phase wires
inside the cell to pins on its edge) and `raplock_comb`, which meets them by abutment
(`layout/core.py`).

## Jitter (estimate)

CLK follows REF's phase within the lock range, so REF's own jitter passes to CLK. The circuit
adds white timing noise at each edge, mostly at the combiner's summing nodes. Its size is only
estimated, from `.noise`: benches/jitter.sp runs the ring free at code 26, takes the fourteen
phases at the instant 0.4 ns before a crossing of OUTP and OUTN (the held copy's operating point
then lies 15 mV from the crossing), holds a second combiner and buffer at those phases, and
integrates the differential noise at OUTP and OUTN from 100 kHz to 20 GHz. 2.48 mV rms over the
crossing's slope of 0.535 V/ns gives about 4.6 ps rms per edge (`signoff sim
signoff/raplock.toml jitter --corner tt`, extracted combiner, schematic buffer; not run in CI).
The held point puts the cross-coupled pair at its highest small-signal gain, and a real crossing
passes through it in a fraction of a nanosecond, so this is an upper estimate, not a
measurement. The buffer's own stages are left out.

## Design

The design of each block, with its sizes and the runs behind them, is in `notes/`:
`ring-design.md`, `dac-design.md`, `comb-design.md`, `buf-design.md` and `std-design.md`. The
drawn core is `layout/core.py`.
