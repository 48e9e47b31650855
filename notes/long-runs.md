# Long runs: the spur against detuning, and the 100-sample mismatch run

Both are make targets, outside CI, because each costs more than a CI run can carry.

## Spur against detuning on transistors (`make spur-detune`)

benches/detune.sp runs the whole IP (ring and combiner extracted, std, dac and buf schematic) at
code 26, the code that the wake bench chooses at tt. A first transient measures CNT's
free-running frequency with injection off (8 reference periods from 180 ns). The deck then sets
REF's period to 7 / (f_free (1 + d)), runs again from power-up, presets the ring with PRE and
injection on, releases it on a REF edge, raises OE 16 periods later and takes the figures over
the 16 reference periods that start 2 periods after OE. `python3 -m raplock.post detune` prints
them. "Locked" means every P0 period in that window within 0.1% of REF's period.

Run: `make spur-detune CORES=2` at 0 to 4% in 1% steps each side (tt, 9 runs of 138 to 172 s).
The free-running frequency at code 26 read 223.79 MHz in every run.

| detuning | locked | spur +/-32 MHz (dB below carrier) | spur +/-64 MHz | sub-period spread | locked phase of P0 |
|---|---|---|---|---|---|
| -4% | yes | 38.96 | 14.94 | 16.90% | 190.65 deg |
| -3% | yes | 39.38 | 17.82 | 13.31% | 190.75 deg |
| -2% | yes | 39.70 | 21.65 | 9.72% | 190.84 deg |
| -1% | yes | 39.55 | 27.65 | 6.16% | 190.94 deg |
| 0 | yes | 39.94 | 35.92 | 2.59% | 191.04 deg |
| +1% | yes | 39.38 | 27.39 | 5.62% | 191.14 deg |
| +2% | yes | 39.02 | 21.86 | 9.22% | 191.25 deg |
| +3% | yes | 38.94 | 18.24 | 12.75% | 191.37 deg |
| +4% | yes | 38.31 | 15.49 | 16.42% | 191.51 deg |

The ring locks across the whole +/-4%, and the +/-32 MHz spur (the specification's row) stays
between 38.3 and 39.9 dB below the carrier: it follows the share of the correction that cell 0
takes at each edge and the half-period asymmetry, not the detuning (DR-1). The detuning drives
the +/-64 MHz spur (close to the first-order 20 log10(3.6 d): 16.8 dB at 4%, 28.9 dB at 1%) and
the sub-period spread (about 3.6 points per 1%).
P0's locked phase moves by less than a degree over the 8% span, because cell 0's edge follows
the injected edge almost at once. So the 18 dB limit of the +/-32 MHz spur is not what bounds the
detuning on transistors inside +/-4%. The spread row (8%) is met only within about +/-1.5%.

## The 100-sample mismatch run (`make mismatch100`)

`signoff sim -j N signoff/raplock.toml lock --corner tt --samples 100` runs the lock bench
(its own search, then locked at the two codes that bracket 224 MHz) on 100 fixed-seed mismatch
samples (transistors: extracted ring and combiner, schematic std, dac and buf).

### At the final circuit of issue 17

Run: `make mismatch100` at the final circuit of issue 17 (3143fb0's circuit: lvt switching pfets and pull-ups, combiner switches at l=0.4, shielded phase wires, 113-unit dac base), on the 8 cores, 03:27 to 04:32 UTC (about 65 minutes of wall time; two codestep runs shared the machine for its first 5 minutes). 100 samples gave figures; 0 of the 100 had not ended when the run was read, and 0 ended with no figure.

| figure | min | median | max | mean | sigma |
|---|---|---|---|---|---|
| subperiod_spread_pct (worse of the two codes) | 2.274 | 5.032 | 11.23 | 5.391 | 1.78 |
| clk_min_high_pct (worse code) | 35.67 | 49.36 | 61.05 | 49.26 | 4.42 |
| code_lo | 10 | 27 | 41 | 26.62 | 6.26 |
| spur_dbc (worse code) | 19.32 | 30.64 | 50.14 | 31.43 | 6.1 |
| cell0_delay at code_lo (%) | -0.02811 | 3.115 | 7.025 | 3.063 | 1.31 |
| cell0_delay at code_hi (%) | 3.858 | 6.953 | 11.15 | 7.022 | 1.31 |

10 of 100 samples spread more than 8% (the better code too in 3); mean + 3 sigma is 10.73% (11.2% in the run of c0e9f88: mean 6.17, sigma 1.67, 15 of 99 over 8%); the 90th and 95th percentiles are 7.91 and 8.33%. CLK's shortest high time is under 45% of the period in 15 of them (lowest 35.67%), where the ten CI samples gave 47.35% at the lowest. The row `subperiod_spread_mismatch` is not met in distribution; the mean is 0.78 points lower than in the run of c0e9f88 and the sigma 1.78 against 1.67: the nominal pattern fell, while the ring cells' own delay mismatch, set by the unchanged lvt starve pfet, stayed (notes/variance-budget.md).

### At c0e9f88's circuit

Run: `make mismatch100` at c0e9f88's circuit (the dac's units merged), alone on the 8 cores:
3297 s of wall time, 421 core-minutes (200 to 290 s a sample). signoff printed `3 of 100 runs
failed` and no figure for the row. The three:

- samples 58 and 70: locked (every P0 period within 0.002% of REF's), but 113 and 111 CLK rising
  edges in a 16-period window. The lock bench's windows start on REF's grid, and in this bench
  one of CLK's seven edges sits within a few degrees of REF's edge in most samples; where it sat
  within a fraction of a picosecond of the window's start, the drift over 16 periods decided
  whether it was counted at both ends or at neither. A fault of `raplock/measure.py`, fixed:
  the clock window (`measure.clock_window`) moves half an output period earlier when a CLK edge
  lies within 5% of an output period of either end, keeping its length (tests in
  `tests/test_measure.py`). Run again on the same records (`python3 -m raplock.post lock DIR`):
  58 and 70 give 5.03% and 5.51%; in 68 of the other 97 the window moved, which changed the
  period error by up to 0.0002 points and the spread by at most 0.011 points (sample 49).
- sample 14: the deck's third search window (code 28) did not stop the transient: ngspice ran
  on to the end of the 5 us transient, so TRIM never left 28, and the post script failed on its
  check that TRIM holds the claimed code in the locked window ("TRIM is [28] in 1661.25 ..
  2161.25 ns, not 27"). Cause not found (the run log shows no stop at 1.055 us and then "stop
  would set breakpoint in the past"); one run in 100, and the check fails it as it should. Left
  as it is; a sample that hits it in CI fails the row.

Figures of the 99 samples (post script run again with the fixed clock window):

| figure | min | median | max | mean | sigma |
|---|---|---|---|---|---|
| subperiod_spread_pct (worse of the two codes) | 2.56 | 5.97 | 10.77 | 6.17 | 1.67 |
| code_lo | 12 | | 39 | 26.4 | 5.5 |
| free_run_error at code_lo / code_hi (%) | 0.002 / 0.002 | | 0.673 / 0.662 | 0.305 / 0.332 | 0.18 |
| cell0_delay at code_lo / code_hi (%) | 0.14 / 4.52 | | 8.35 / 12.94 | 4.82 / 9.44 | 1.6 |
| spur_dbc (worse code) | 17.93 | | 49.17 | 29.7 | 6.0 |
| period_error_pct | 0.0000 | | 0.0005 | 0.0002 | |

15 of 99 samples spread more than 8% (the 90th and 95th percentiles are 8.33 and 8.85%); the
better of the two codes is also over 8% in 8 of them, so the bracketing rule is not what puts
them over. The spread at a code correlates only weakly with cell 0's delay or with the
free-running error (over the 99: 0.02 and 0.01 at code_lo, 0.37 and 0.28 at code_hi), so most of the mismatch term is the ring cells' own delay mismatch (as in attempt 4 of
notes/wake-spread.md, where larger starve devices cut the free-running spread but grew the
injected cell's distortion). The row `subperiod_spread_mismatch` is not met in distribution;
the ten CI samples (3.90 to 8.20%) are a fair draw of it. For the spread work (DR-24). The
spur, which the specification judges without mismatch, fell to 17.93 dB below the carrier in
one sample (limit 18 dB at the corners).
