# Spread on the drawn ring: the lvt cell integrated, extracted (issue 17)

The cell of notes/spread-cell.md (switching pfets and cell 0's pull-ups as pfet_01v8_lvt) met
the spread at five corners on the schematic with 13.7 fF estimates (0.76 to 2.95%). Here it is
drawn (layout/core.py: RING_CELL MP, J and F as plvt; the balanced ring wires of
notes/layout-ring-redraw.md) and every figure is from `signoff sim signoff/raplock.toml BENCH
--corner C` on the extraction of the ring and combiner (capacitance only), the other blocks from
their netlists.

## Attempt 8: the lvt cell drawn (dac base 92)

`wake --samples 0`, extracted:

| corner | code | spread % | spur dB | free-run error % | clk_min_high % |
|---|---|---|---|---|---|
| tt | 38 | 4.12 | 38.6 | 0.36 | 50.3 |
| ss_cold | 33 | 3.25 | 47.7 | 0.05 | 46.0 |
| ff_hot | 62 | 6.89 | 35.1 | 0.22 | 51.9 |
| ff_cold | 56 | 3.18 | 45.0 | | 49.9 |
| ss_hot | 33 | 5.26 | 34.9 | 0.09 | 49.8 |

ss_cold, 13.39% in the CI run of c0e9f88, is 3.25%: DR-25's cause is gone on the drawn ring too.
The same balanced drawing with the old cell (regular switching pfets) gave 5.22% at tt (code 33)
and 12.10% at ss_cold (code 56).

Failure on the way: the extracted ring runs slower than the schematic with 13.7 fF (the balanced
wires carry about 15.5 to 16.3 fF a node, and the extraction adds coupling between phases, below),
so `codestep` at ff_hot put 224 MHz at code 61.7 (f63 225.93 MHz, span_high 1.27 LSB against 3).
Fix: the dac's base from 92 to 97 units; codestep then gives span_high 6.90 LSB at ff_hot and
span_low 25.4 LSB at ss_cold (extracted), the ff_hot wake code 56 and 6.30% spread (free-run error
0.05%).

## What holds the nominal pattern on the drawn ring

The schematic gives 0.76% at tt, the extraction 4.12%. The `lock` bench at tt without mismatch
(base 92) locked at codes 31 and 32: 3.79% at -0.44% free-running error and 5.82% at +0.20%, with
cell 0's delay 6.0 and 10.4% longer than the others' mean: the spread is smallest about 1.3% below
the frequency that the search trims, where the schematic had it at the trimmed frequency.

The extraction holds coupling capacitors between phase nodes, unequal from cell to cell: P_i to
N_i 2.46 to 3.63 fF (P1-N1 3.63, P0-N0 2.49), neighbours on the same side 1.2 to 1.9 fF, cross
terms up to 1.8 fF, against about 15.7 fF a node in all. P_i and N_i switch in opposite
directions at once, so their coupling counts about twice. A copy of the wake's run folder at tt
with every phase-to-phase capacitor of the ring's extraction moved to VSS at both ends (same
values; plain ngspice on the run folder's deck) gave 2.63% at code 28 (free-running error
+0.07%), spur 38.6 dB, against 4.12% at code 38 (+0.36%). Taken at the same detuning with the
lock bench's slope of about 3.2 points per 1% (an estimate, not a run), the unmodified drawing
would give about 3.2% at +0.07%, so the coupling between phases is about 0.6 of the 2.4 points by
which the drawn ring exceeds the schematic. The combiner's extraction is the same in every slice
(each input 2.21 fF on A, 2.41 fF on B, 0.59 fF to the output it drives). The rest was not
located in this session; the next suspects are the wiring of cell 0's injection gates (injpb and
injnb are made by inverters inside the ring and reach the pull-ups over drawn wire, so the
pull-up may start after the pull-down it pairs with) and the ring's couplings to its control
nets.

With the 97-unit base, `wake --corner tt` chose code 32 at +0.18% free-running error: 5.95%,
spur 37.6 dB, clk_min_high 49.95%, locked current 0.676 mA. The search's last LSB (0.63% at tt)
decides on which side of the trimmed frequency the ring lands, and on the drawn ring the side
above it costs about 3 points more than the side below.

## Mismatch, extracted (base 97, `lock`, ten fixed-seed samples at tt)

Six of the ten samples gave figures (worse code): 8.52, 4.66, 4.83, 8.03, 7.16, 8.20%;
clk_min_high 51.8, 48.9, 47.9, 45.4, 50.9, 41.5%. The other four failed in the post script: the
deck stopped 1 ns after its last window, so the last CLK pulse that starts in the window had no
falling edge in the record and the new high-time figure could not be taken. Fix: the record now
runs one output period and 2 ns past the window (benches/lock.sp). The mismatch row is still
missed (three of six over 8%): the cells' own mismatch is unchanged by this cell (notes/spread-cell.md,
attempts on the starve devices), and the drawn ring's nominal pattern adds to it.

## The attempts of this issue, in one table

Attempts 1 to 7 are in notes/wake-spread.md. Each of these has its own note, with its runs:

| attempt | change | note | outcome |
|---|---|---|---|
| 8 | switching pfets and cell 0's pull-ups as pfet_01v8_lvt | notes/spread-cell.md | taken: ss_cold 13.39 to 3.25% extracted (2.84% schematic) |
| 9 | starve devices at four times the gate area (lvt pfet, nfet, several shapes), dac diodes matched | notes/spread-cell.md, "Matching" | not taken: ss_cold ran faster than ff_hot by more than the trim holds (ratio 1.47 to 1.87 against 1.40 at code 16); with the trim widened, ff_hot spread 12.28% |
| 10 | the combiner's switches at l=0.4 and its units at l=1.5 | notes/comb-switch-matching.md | taken: the combiner's timing sigma per CLK edge 33.7 to 15.8 ps, the edge's 47.2 to 37.0 ps (extracted, tt) |
| 11 | VSS shields between the ring's phase wires | notes/layout-ring-redraw.md, "Phase wires shielded" | taken: wake at tt 5.95 to 1.61% (97-unit base); about 5 fF more on each phase node |
| - | the dac's base 92 to 97 to 113 units | this note | the trim span held at ff_hot after each drawing change |

## The final circuit (CI run of 3143fb0, extracted ring and combiner)

| corner | code | spread % | spur dB | clk_min_high % | free-run error % | span low / high LSB |
|---|---|---|---|---|---|---|
| tt | 26 | 3.59 | 38.2 | 49.91 | 0.16 | 27.2 / 35.8 |
| ss_cold | 20 | 2.82 | 58.6 | 45.96 | 0.21 | 21.3 / 41.7 |
| ff_hot | 52 | 2.24 | 35.7 | 52.10 | 0.09 | 52.5 / 10.5 |
| ff_cold | 45 | 1.73 | 44.8 | 49.66 | 0.17 | 45.1 / 17.9 |
| ss_hot | 22 | 1.97 | 35.1 | 49.34 | 0.10 | 23.5 / 39.5 |

Mismatch (`lock`, ten samples at tt): 2.42 to 8.10% at the worse code, one over 8% (sample 1 at
code_lo 32, 8.104%); clk_min_high 47.35 to 54.13%. The dac's LSB is now 0.54% of 224 MHz at tt
(1.21 MHz; 0.39% at ss_cold), against 0.63% before: the base grew from 92 to 113 units.

The crossing corners of signoff/raplock_crossings.toml, `codestep` alone (a scratch configuration
with that file's corners and this bench, extracted ring and combiner, 3143fb0's circuit):
xss_highv span 36.3 / 26.7 LSB, settling 24.0 ns, DNL at the carry 0.005 LSB, inj_shift 0.003%;
xss_rlow 21.5 / 41.5 LSB, 25.3 ns, 0.006 LSB, 0.004%.
