# Spread: the ring cell's switching pfets and cell 0's pull-ups (issue 17, items 1 to 4)

Open rows at the start (CI run of c0e9f88, extracted): `subperiod_spread` 13.39% at ss_cold
(1.37 to 5.91% elsewhere); the mismatch row 8.196% on one of ten samples at tt.

## Benches used here

- Free-running block deck (`build/blk/run.py`, scratch, not committed): dac, ring, comb and buf as
  in benches/ring_alone.sp, plain ngspice at the corner's process, supply and temperature, a fixed
  code, the schematic ring with 13.7 fF on each of the fourteen phase nodes. It prints the ring
  frequency, every cell's P-fall to N-rise skew at mid-supply (N's rising crossing minus P's
  falling crossing, the same cell; negative when N rises first), the P nodes' 20-80% rise and fall
  times, VBP, VBN and the bit-5 sink's drain X. About 70 s a run.
- Locked block deck (`build/blk/lock.py`, scratch): the whole IP (std, dac, ring, comb, buf, as
  cells/raplock.spice) at a fixed code, REF 32 MHz ideal, INJ_EN high, PRE released at 150 ns, the
  same 13.7 fF; the CLK sub-periods averaged over reference periods 16 to 26 and their spread, and
  each cell's skew while locked. The code is the one that puts the free-running ring nearest
  32 MHz, interpolated from the block deck at codes 16 and 40 (no search, so no LSB detuning).
  About 2 minutes a run.
- `signoff sim signoff/raplock.toml BENCH --corner C --schematic` in a scratch copy of the tree
  (build/st) whose ring carries the 13.7 fF capacitors; the committed cells carry none.

Every figure below is from the schematic with those 13.7 fF estimates, none from an extraction:
the drawn ring is being redrawn for the new devices.

## What the block decks showed first

The 463 ps skew at ss_cold quoted in DR-24 came from attempt 7's block deck, before the dac took
its present VBP diode (two of w=6) and 28-unit reference. With today's dac the free-running cells'
skew is small at every corner (block deck, code 32): tt -60 ps, ss_cold +87, ff_hot -194,
ff_cold +65, ss_hot -86. Locked, the ss_cold pattern of CI is there (locked block deck, ss_cold,
code 19): spread 12.1%, sub-periods 4416 4489 4470 4758 4218 4440 4458 ps, and cell 0's skew is
+274 ps against +37 to +114 ps in cells 3 to 6 (cells 1 and 2 pulled to -231 and +227 ps by it).
At tt (code 14) 1.30%, cell 0 +99 ps against about -50 ps.

So at 1.62 V, -40 C cell 0 does not switch its two nodes together: its N node rises 274 ps after
its P node falls. Cell 0's rising node is pulled up by the injection pull-up (a regular pfet) and
its own switching pfet (regular), both at the threshold that the cold, low supply leaves them.

## Attempts (locked block deck unless named; spread of the CLK sub-periods, % of T/7)

| attempt | change | tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|---|---|
| before | committed cells | 1.30 (code 14) | 12.10 (19) | | | |
| v1 | injection pull-ups and their switches pfet_01v8_lvt (w=2 l=0.5, w=1.68 l=0.35) | 1.87 (14) | 9.38 (19) | | | |
| v3 | switching pfets pfet_01v8_lvt w=1.68 l=0.35 alone | | 6.65 (5) | | | |
| v2 | both (taken) | 1.10 (21) | 1.61 (4) | 2.79 (46) | 2.85 (40) | 2.10 (10) |
| v12 | v2 with switching pfets w=0.84 | 2.87 (16) | 4.97 (6) | 4.75 (38) | 2.63 (32) | |

v2's cells while locked: cell 0's skew is -152 ps against -100 to -206 ps at tt, -105 against -87
to -113 at ss_cold, -162 against -178 to -329 at ff_hot: cell 0 now moves with the others. v12's
narrower switching pfets left cell 0's pull-up the stronger (-161 against -76 to -100 ps at tt).
A wider switching pfet (v4, w=3.36) slowed the ring at ff_hot from 24.3 (v2) to 21.0 MHz at code
16 (free-running block deck): the two switches conduct together over a longer part of the input
ramp, where the starved currents oppose each other; w=1.68 kept.

## Taken: v2, figures of the whole IP

`signoff sim signoff/raplock.toml wake --corner C --samples 0 --schematic` (scratch tree with
13.7 fF a phase node), committed dac unchanged:

| corner | code | subperiod_spread_pct | spur_dbc | free_run_error_pct | locked_current_ma | first_pulse_pct |
|---|---|---|---|---|---|---|
| tt | 21 | 0.76 | 49.3 | 0.136 | 0.660 | 51.2 |
| ss_cold | 5 | 2.84 | 41.4 | 0.284 | 0.534 | 47.7 |
| ff_hot | 46 | 2.95 | 41.2 | 0.316 | 0.810 | 52.6 |
| ff_cold | 40 | 2.13 | 37.3 | 0.259 | 0.731 | 51.0 |
| ss_hot | 10 | 2.21 | 36.5 | 0.034 | 0.586 | 50.8 |

Every wake row met at every corner (function, period error, lock_settle 0.50 to 0.51 reference
periods, READY 5.268 us, sleep current 0.02 to 1.10 uA); supply_current is bound at tt (0.660 of
0.75 mA). The locked current at ff_hot rose to 0.810 mA (0.677 mA in attempt 7 of
notes/wake-spread.md): the lvt switching pfets conduct together with the nfets over more of each
input ramp at 1.98 V.

## Matching: the starve devices (item 2, not taken)

Every larger starve device tried made the ring faster at ss_cold than at ff_hot by more than the
trim can hold. Free-running block deck at code 16 (MHz; the trim spans about 0.57% a code at
ss_cold and 0.75% at tt, and v2 already needs code 5 at ss_cold and 46 at ff_hot in the wake):

| variant | starve pfet (lvt) / nfet, dac diodes of the same kind and length | tt | ss_cold | ff_hot | ss_cold / ff_hot |
|---|---|---|---|---|---|
| v2 (taken) | w=8 l=1 / w=4 l=2 | 30.72 | 34.13 | 24.32 | 1.40 |
| v6 | w=16 l=2 / w=8 l=4 (4 x area, same W/L) | 38.43 | 45.94 | 25.73 | 1.79 |
| v8 | w=8 l=4 / w=4 l=8 (4 x area, longer) | 50.05 | 53.52 | 28.63 | 1.87 |
| v9 | w=8 l=2 / w=4 l=4 (2 x area, longer) | 32.70 | 37.90 | 24.19 | 1.57 |
| v14 | w=8 l=1.5 / w=4 l=4 | 32.54 | 37.47 | 24.36 | 1.54 |

Cause: the starve device's drain (vpp, vnp) sits at the rail while its switch is off and gives
its charge to the output as the switch opens; a wider drain, or a longer device with a larger
saturation voltage, gives more, and most at 1.62 V where it is the larger part of the swing. v8
also ran the ring with VBP at 0.389 V at ss_cold code 16 (VSG 1.23 V). With the starve device
moved to the output and the switch to the rail (v7, v6's sizes), no charge is given and the ring
ran at 7.3 MHz at tt, code 16: the present ring relies on it.

Headroom (free-running block deck, ss_cold, code 63): today's lvt w=8 l=1 and its diodes give VBP
0.639 V; lvt w=8 l=2 (v9) gives VBP 0.496 V and the bit-5 sink's drain X 0.494 V, above the 0.2 to
0.34 V where the sinks compressed; w=8 l=4 (v8) would leave 0.39 V at code 16 already.

Fix left open: matching by area needs a cell whose speed does not depend on the drain's charge
(for instance the starve device's drain kept small in the drawing, or a cascode that holds vpp),
or a dac reference whose current falls at ss_cold against ff_hot by the same 10 to 25%.
