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
samples. Each sample costs 330 to 440 s of one core (CI run of 95a9ae9), so the run needs about
10 core-hours, about 80 minutes of all 8 cores. It was not run in this issue: the machine was
shared with the model, logic and flow work and the CI runs. The ten samples of CI (2.49 to 7.44%,
CI run of 95a9ae9) are the only mismatch figures so far.
