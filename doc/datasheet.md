# raplock datasheet

raplock is a 224 MHz clock multiplier for a low-power microcontroller on SKY130 (1.8 V devices,
1.62 to 1.98 V, -40 to 85 C). A 32 MHz reference injection-locks a seven-cell current-starved
pseudo-differential ring at its fundamental, and a 7-push combiner sums the seven phases of the
ring, one seventh of a period apart, into seven times the reference. At every wake-up a 6-bit
binary search first trims the ring's free-running frequency to within a few half-cycles of
224 MHz over 16 reference periods, and only then is injection turned on. The clock is back
5.27 us after enable (169 reference cycles at most; the timeline is under Operation), against 20 us or more for a charge-pump PLL on the same kit.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for every analog block |
| IBIAS | in | 10 uA into the pin (an NMOS diode in the dac) |
| REF | in | 32 MHz reference, 50.0% duty at the pin; may keep running in power-down. Both edges inject, so cell 0's half-periods follow REF's duty: at tt, 49% or 51% misses both the spur and the spread rows (issue 26's runs: transistors, extracted ring and combiner, not in CI), and no duty tolerance has been shown |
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
| supply current, locked | 0.676 mA | tt, CLK into 100 fF (row supply_current, limit 0.75 mA) |
| power-down current | 1.09 uA | ff_hot, REF running, IBIAS off (row powerdown_current, limit 2 uA) |
| current 500 ns after EN falls | 0.027 to 1.13 uA | five corners, REF stopped, IBIAS off (row sleep_current) |
| bias | 10 uA +/-4% | into IBIAS, from the system's reference. IBIAS scales every dac unit (1% of bias is 1.76 codes at code 63, 1.13 at code 0), so the trim rows keep their 3 LSB in reserve from 4.3% low (ff_hot) to 16.2% high (ss_cold), to first order; 10% low at ff_hot leaves no code that reaches 224 MHz, CAL_OK low and no clock (issue 26's runs: transistors, extracted ring and combiner, not in CI) |

The currents and the trim rows come from the CI run of 3143fb0 (transistors, the ring and
combiner extracted, the other blocks from their netlists).

## Operation

EN rising starts the sequence on REF. The logic synchronises EN, releases PD on the third REF
edge, waits 8 reference cycles for the ring to start, and runs six search windows and one
neighbour window of 20 cycles each (2 to settle after a TRIM change, 16 of counting, 2 of synchronisation). The counters count
CNT's rising and falling edges, so each window reads half-cycles (target 224). A count above the
target clears the bit under test. The neighbour window measures whichever of the code and the
code above lacks a count, and the nearer count wins, ties going to the lower code. The ring is
then preset with injection on (PRE) and released on a REF edge, so that locking starts near the
locked phase. OE rises 16 reference periods later, the clock gate opens on the third ungated
edge, and READY follows once OEQ shows the gate open.

Counted from EN rising, in REF cycles (31.25 ns), as `rtl/raplock_ctrl.sv` does it (the same
table as the README's):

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
delay on top. In the wake bench EN rises 0.57 of a cycle before a REF edge, and READY rose 5.268
us after EN (168.57 cycles) at all five corners (CI run of 3143fb0, transistors with the ring and
combiner extracted).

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
- The code is chosen only at wake-up, and READY stays high when lock is lost. The clock holds only
  while the ring's free-running frequency at that code stays within the detuning shown on
  transistors: +/-4% at tt for the spur (38.3 dB or more below the carrier; `make spur-detune`,
  notes/long-runs.md, extracted ring and combiner, on the circuit before issue 17), and about
  +/-1.5% for the spread's 8% (the model bench's locked runs, `signoff sim signoff/raplock.toml
  model` at the five corners on 3143fb0's circuit, extracted ring and combiner, spread 1.75 to
  2.96% at zero detuning and 9.80 to 12.11% at +/-2.5%; linear between them, 8% is reached at
  +1.38% at tt and beyond +/-1.5% elsewhere). The ring's frequency moves with supply and
  temperature, so a larger move needs a new wake-up (EN low, then high). At tt a code chosen at
  1.8 V, 27 C and held at 1.98 V, 85 C left the ring about 11% slow (REF 12.7% above it): CLK did
  not lock and READY stayed high; held at 1.98 V, 27 C it locked with a spread of 41% (issue 26's
  runs: transistors, extracted ring and combiner, not in CI).

## Results

Every row of the specification and the project's own rows, from one `.ci/run` on a clean clone
of commit 3143fb0 (8 cores, empty HOME, 1739 s, 152.4 core-minutes). `signoff run
signoff/raplock.toml` ended SIGNOFF OPEN: 34 of 35 spec items met, and the miss
(subperiod_spread_mismatch at one sample of ten) stands in `signoff/pending`. The table is
printed by `python3 -m raplock.results --datasheet` from that run's folder. "Source" names where
a figure comes from: transistors with the netlists that the run simulated ("extracted" is the
drawn ring and combiner, capacitance only), the model (its parameters fitted at the corner from
transistor block runs of the same netlists), the logic benches or the OpenROAD flow. Every bench
that drives REF drives an ideal 32 MHz pulse of 50.0% duty with 0.5 ns edges through 500 ohm. A
REF buffered by a standard cell (about 50.5% at the pin) leaves much less spur margin and brings
the spread at ss_cold close to its 8% limit (issue 26's runs: transistors, extracted ring and
combiner, not in CI). The worst margin is the distance to the limit, in the row's unit, over every
corner; negative where the row is missed. Stretch rows gate nothing.

| row | limit | tt | ss_cold | ff_hot | ff_cold | ss_hot | worst margin | source |
|---|---|---|---|---|---|---|---|---|
| function_tt | >= 112 <= 112 cycles | 112 |  |  |  |  | 0 cycles | extracted ring, comb; schematic std, dac_unit, dac, buf |
| function | >= 112 <= 112 cycles | 112 | 112 | 112 | 112 | 112 | 0 cycles | extracted ring, comb; schematic std, dac_unit, dac, buf |
| period_error | <= 0.1 % | 0.0004637 | 0.00016 | 7.226e-05 | 3.302e-05 | 0.0001311 | 0.09954 % | extracted ring, comb; schematic std, dac_unit, dac, buf |
| free_run_error | <= 2 % | 0.1585 | 0.21 | 0.08739 | 0.1718 | 0.09962 | 1.79 % | extracted ring, comb; schematic std, dac_unit, dac, buf |
| wake_time | <= 6 us | 5.281 | 5.281 | 5.281 | 5.281 | 5.281 | 0.7188 us | model |
| spur | >= 18 dB below carrier | 38.24 | 58.56 | 35.74 | 44.82 | 35.12 | 17.12 dB below carrier | extracted ring, comb; schematic std, dac_unit, dac, buf |
| subperiod_spread | <= 8 % of period | 3.586 | 2.816 | 2.245 | 1.73 | 1.974 | 4.414 % of period | extracted ring, comb; schematic std, dac_unit, dac, buf |
| subperiod_spread_mismatch | <= 8 % of period | 10 samples, 2.419 to 8.104 |  |  |  |  | -0.1039 % of period | extracted ring, comb; schematic std, dac_unit, dac, buf |
| detune_range | >= 2.5 % of reference | 15.16 | 15.63 | 14.81 | 15.56 | 15.79 | 12.31 % of reference | model |
| supply_current | <= 0.75 mA | 0.6762 |  |  |  |  | 0.07381 mA | extracted ring, comb; schematic std, dac_unit, dac, buf |
| powerdown_current | <= 2 uA |  |  | 1.09 |  |  | 0.9098 uA | extracted ring, comb; schematic std, dac_unit, dac, buf |
| spur_stretch (stretch) | >= 25 dB below carrier | 38.24 |  |  |  |  | 13.24 dB below carrier | extracted ring, comb; schematic std, dac_unit, dac, buf |
| detune_range_stretch (stretch) | >= 4 % of reference | 15.16 | 15.63 | 14.81 | 15.56 | 15.79 | 10.81 % of reference | model |
| model_agreement | <= 3 dB | 0.1321 |  |  |  |  | 2.868 dB | model |
| ring_startup | <= 200 ns | 109 | 108.8 | 117.8 | 115.1 | 111.1 | 82.21 ns | extracted ring, comb; schematic std, dac_unit, dac, buf |
| logic_bench | <= 0 failures | 0 |  |  |  |  | 0 failures | logic (Verilator, Icarus) |
| logic_reset | <= 0 outputs | 0 |  |  |  |  | 0 outputs | logic (Verilator, Icarus) |
| flow_setup_slack | >= 0 ns | 0.7796 |  |  |  |  | 0.7796 ns | OpenROAD flow |
| flow_hold_slack | >= 0 ns | 0.2003 |  |  |  |  | 0.2003 ns | OpenROAD flow |
| flow_route_violations | <= 0 violations | 0 |  |  |  |  | 0 violations | OpenROAD flow |
| first_pulse | >= 45 % of period | 50.24 | 45.99 | 52.14 | 49.85 | 49.43 | 0.9853 % of period | extracted ring, comb; schematic std, dac_unit, dac, buf |
| cnt_quiet | <= 0 edges | 0 | 0 | 0 | 0 | 0 | 0 edges | extracted ring, comb; schematic std, dac_unit, dac, buf |
| gate_close | <= 40 ns | 24.98 | 30.91 | 22.5 | 30.16 | 20.64 | 9.086 ns | extracted comb; schematic buf |
| gate_no_runt | >= 45 % of period | 51.47 | 48.22 | 52.79 | 51.14 | 51.47 | 3.223 % of period | extracted comb; schematic buf |
| buf_start | <= 100 ns | 21.53 | 30.94 | 21.33 | 21.41 | 21.88 | 69.06 ns | extracted comb; schematic buf |
| lock_settle | <= 16 reference periods | 0.5109 | 0.5186 | 0.5066 | 0.5063 | 1.517 | 14.48 reference periods | extracted ring, comb; schematic std, dac_unit, dac, buf |
| ready_time | <= 5.4 us | 5.268 | 5.268 | 5.268 | 5.268 | 5.268 | 0.1318 us | extracted ring, comb; schematic std, dac_unit, dac, buf |
| sleep_current | <= 2 uA | 0.04526 | 0.02678 | 1.129 | 0.03298 | 0.06148 | 0.8707 uA | extracted ring, comb; schematic std, dac_unit, dac, buf |
| clk_min_high | >= 45 % of period | 49.91 | 45.96 | 52.1 | 49.66 | 49.34 | 0.9559 % of period | extracted ring, comb; schematic std, dac_unit, dac, buf |
| clk_min_high_mismatch | >= 45 % of period | 10 samples, 47.35 to 54.13 |  |  |  |  | 2.354 % of period | extracted ring, comb; schematic std, dac_unit, dac, buf |
| code_settle | <= 62.5 ns | 26.84 | 24.85 | 26.86 | 20.94 | 30.8 | 31.7 ns | extracted ring, comb; schematic dac_unit, dac, buf |
| trim_span_low | >= 3 LSB | 27.18 | 21.3 | 52.46 | 45.08 | 23.51 | 18.3 LSB | extracted ring, comb; schematic dac_unit, dac, buf |
| trim_span_high | >= 3 LSB | 35.82 | 41.7 | 10.54 | 17.92 | 39.49 | 7.544 LSB | extracted ring, comb; schematic dac_unit, dac, buf |
| trim_dnl_carry | <= 0.25 LSB | 0.001539 | 0.02258 | 0.0005999 | 0.003167 | 0.006428 | 0.2274 LSB | extracted ring, comb; schematic dac_unit, dac, buf |
| inj_shift | >= -0.3 <= 0.3 % | 0.001563 | 0.003303 | 0.008668 | 0.001787 | -0.001377 | 0.2913 % | extracted ring, comb; schematic dac_unit, dac, buf |
| detune_range_tt | >= 2.5 % of reference | 15.16 |  |  |  |  | 12.66 % of reference | model |
| flow_unregistered_outputs | <= 0 outputs | 0 |  |  |  |  | 0 outputs | OpenROAD flow |

The mismatch row ran ten fixed-seed samples of the lock bench at tt. detune_range (and its stretch
and tt rows) is where the model stops: at every corner (the model bench run named under the
integration rules, read with `raplock.model`) its modelled cell 0 interval reaches zero at that
detuning above the ring, with the spur still 23.7 to 42.5 dB below the carrier, and the side below
stops at the model's 25% cap. It is neither where the spur reaches 18 dB below the carrier nor
where lock is lost. On transistors the spur was measured at +/-2.5% at the five corners (that run:
33.3 dB or more below the carrier) and to +/-4% at tt only (integration rules), and a ring detuned
by 12.7% did not lock (issue 26's run). model_agreement compares the model with the +/-2.5% runs
it was fitted on, and wake_time counts the logic's cycles whether or not the search succeeds
(review table, DR-29 and DR-31).

Not met: under mismatch at tt one of the ten samples spreads 8.104% at the lower of its two
codes (the other nine 2.42 to 6.32% at their worse code). At the five corners the spread is 1.73
to 3.59% (13.39% at ss_cold before issue 17), and CLK's shortest high time is 45.96 to 52.10%
of the period. Each CLK edge's mismatch sigma is 30.7 ps at tt (42.3 ps before; extracted,
notes/variance-budget.md), most of it the ring cells' lvt starve pfet; the attempts are in
notes/spread-cell.md, notes/comb-switch-matching.md, notes/layout-ring-redraw.md and
notes/spread-extracted.md. The 100-sample run at this circuit is in notes/long-runs.md.

## Plots

The plots are drawn by `python3 -m raplock.plots` from the run folders of the CI run of 022e794,
before the dac's units were merged and before issue 17 changed the ring cell, the combiner, the
drawn wires and the dac's base: they show that circuit, not the one of the Results above (the
layout pictures are of the present drawing),
and the spur plot's filled points from `make spur-detune` (notes/long-runs.md).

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
crossing's slope of 0.533 V/ns gives about 4.7 ps rms per edge (`signoff sim
signoff/raplock.toml jitter --corner tt` at 1723c43 with 2 fF on VBP and VBN added, extracted ring
and combiner, schematic dac and buffer; not run in CI).
The held point puts the cross-coupled pair at its highest small-signal gain, and a real crossing
passes through it in a fraction of a nanosecond, so this is an upper estimate, not a
measurement. The buffer's own stages are left out.

## Design

The design of each block, with its sizes and the runs behind them, is in `notes/`:
`ring-design.md`, `dac-design.md`, `comb-design.md`, `buf-design.md` and `std-design.md`. The
drawn core is `layout/core.py`.
