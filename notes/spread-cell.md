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

The 463 ps skew at ss_cold quoted in DR-24 came from attempt 7's block deck (notes/wake-spread.md),
before the dac took its present VBP diode (two of w=6) and reference. With today's dac the free-running cells'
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

## P-fall to N-rise skew of the cells, per corner

Free-running block deck (ps, every cell alike; N's rise minus P's fall at mid-supply; P's 20-80%
rise / fall times):

| corner | before, code 32 | rise / fall | v2, code 16 | v2, code 40 | v2 rise / fall at 40 |
|---|---|---|---|---|---|
| tt | -60 (code 26) | 2047 / 2248 | -178 | -195 | 2181 / 1965 |
| ss_cold | +87 | 1690 / 2072 | -101 | -103 | 1783 / 1885 |
| ff_hot | -194 | 2363 / 2275 | -244 | -298 | 2631 / 2092 |
| ff_cold | +65 | 2163 / 2159 | +129 | +9 | 2488 / 1931 |
| ss_hot | -86 | 1866 / 2167 | -270 | -247 | 2028 / 2009 |
| xss_highv | | | +25 | | |

Locked block deck, cell 0 against cells 3 to 6 (ps):

| corner | before: cell 0 / others | v2: cell 0 / others |
|---|---|---|
| tt | +99 / -47 to -57 (code 14) | -152 / -174 to -186 (code 21) |
| ss_cold | +274 / +37 to +114 (code 19) | -105 / -93 to -95 (code 4) |
| ff_hot | | -162 / -292 to -309 (code 46) |
| ff_cold | | -72 / +4 to +12 (code 40) |
| ss_hot | | -271 / -241 to -286 (code 10) |

What the spread needs is cell 0 moving with the others; v2 gives that within 130 ps at every
corner. The cells' own skew is not small: from -300 to +130 ps.

The dac's P/N ratio was not moved (item 3): more nfet current moves every skew positive but
moves ss_cold's code down, where the span is thinnest, and ff_cold the wrong way.
- v10, VBN diode two of w=2.7 (ring nfets 1.19 x their current, P/N 1.22): skew at code 24 tt
  +17, ss_cold +62, ff_hot -35, ff_cold +270 ps; ss_cold ran at 38.66 MHz at code 24, which puts
  its 32 MHz code near -13 (below the range).
- v15, less pfet current instead (VBP diode two of w=7.2, copy two of w=5.34, P/N 1.2): tt +66,
  ff_hot +48, ff_cold +440 ps at code 24, and ff_hot at 23.2 MHz at code 24 (its code near 60+).
The reference (92 base units, NB at 244 units' worth) was not moved either: v2's codes on the
schematic (5 at ss_cold to 46 at ff_hot) leave 4.8 LSB at the bottom, and the extraction ran
about 11 codes above the schematic with 13.7 fF at tt before (code 26 against about 14-15), so a
shift up would spend the top at ff_hot once drawn.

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

`signoff sim ... codestep --corner C --schematic` (same scratch tree; the crossing corners from a
scratch configuration with signoff/raplock_crossings.toml's corners and the codestep bench):

| corner | f0 / f63 (MHz) | LSB (MHz) | span_low / span_high (LSB) | dnl_carry_abs_lsb | settle_ns | inj_shift_pct |
|---|---|---|---|---|---|---|
| tt | 187.16 / 293.27 | 1.684 | 21.9 / 41.1 | 0.020 | 26.1 | +0.005 |
| ss_cold | 217.92 / 298.44 | 1.278 | 4.76 / 58.2 | 0.011 | 25.2 | -0.005 |
| ff_hot | 141.24 / 252.98 | 1.774 | 46.7 / 16.3 | 0.004 | 30.1 | +0.006 |
| ff_cold | 146.57 / 267.26 | 1.916 | 40.4 / 22.6 | 0.007 | 25.0 | +0.006 |
| ss_hot | 209.79 / 293.91 | 1.335 | 10.6 / 52.4 | 0.004 | 30.4 | +0.003 |
| xss_highv | | | 28.4 / 34.6 | 0.023 | 22.7 | -0.002 |
| xss_rlow | | | 4.76 / 58.2 | 0.005 | 25.2 | +0.002 |

The LSB is 0.75% of 224 MHz at tt and 0.57% at ss_cold. Every codestep row met; the thinnest is
span_low at ss_cold and xss_rlow (4.76 LSB of 3).

`signoff sim signoff/raplock.toml lock --corner tt --schematic` (same scratch tree, the ten
fixed-seed samples), the worse of the two bracketing codes:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| codes | 25/26 | 21/22 | 21/22 | 22/23 | 19/20 | 22/23 | 12/13 | 21/22 | 26/27 | 30/31 |
| spread % | 5.18 | 8.95 | 4.87 | 5.57 | 9.46 | 5.40 | 6.42 | 6.00 | 4.39 | 5.91 |

Mean 6.22%, 2 of 10 over 8%: the mismatch row is still missed (CI of c0e9f88, extracted: 3.90 to
8.20%). v2 fixed the corners, not the mismatch; the search took 2 to 4 windows from the first
trial 22.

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
| v21 | w=8 l=1 / w=4 l=4 (the nfet alone, 2 x area) | 32.72 | 36.75 | 25.03 | 1.47 |

Cause: the starve device's drain (vpp, vnp) sits at the rail while its switch is off and gives
its charge to the output as the switch opens; a wider drain, or a longer device with a larger
saturation voltage, gives more, and most at 1.62 V where it is the larger part of the swing. v8
also ran the ring with VBP at 0.389 V at ss_cold code 16 (VSG 1.23 V). With the starve device
moved to the output and the switch to the rail (v7, v6's sizes), no charge is given and the ring
ran at 7.3 MHz at tt, code 16: the present ring relies on it.

Headroom (free-running block deck, ss_cold, code 63): today's lvt w=8 l=1 and its diodes (v2) give
VBP 0.639 V and the bit-5 sink's drain X 0.628 V, 0.29 V above where the sinks compressed; lvt w=8 l=2 (v9) gives VBP 0.496 V and the bit-5 sink's drain X 0.494 V, above the 0.2 to
0.34 V where the sinks compressed; w=8 l=4 (v8) would leave 0.39 V at code 16 already.

v17 tried v9's starve devices with the trim widened to hold them: base 59 units (XMBU w=29.5,
XMBS/XMBD w=24.78) and the NB diode at 188 units' worth (XMRU w=23.55, XMRS w=79.1), so each unit
carries 1.3 x. Free-running it put 32 MHz at code 15 at ss_cold and about 52 at ff_hot, but the
locked block deck gave 3.90% at ss_cold (code 15) and 12.28% at ff_hot (code 52): the longer
starve devices moved the cells' own skew to -430 to -468 ps at ff_hot (+55 to +95 at ss_cold)
while cell 0 stayed at -180 (-104), so cell 0's CLK edge stood apart again, now at ff_hot. The
P/N ratio cannot pull both ends in: they are 480 ps apart. Not taken; its lock run was stopped.

v20 (v17 with the regular pull-ups back) was worse: 7.53% at ss_cold (cell 0 +347 ps) and 10.21%
at ff_hot (cell 0 +7 ps against -430), locked block deck.

Fix left open: matching by area needs a cell whose speed does not depend on the drain's charge
(for instance the starve device's drain kept small in the drawing, or a cascode that holds vpp),
or a dac reference whose current falls at ss_cold against ff_hot by the same 10 to 25%.

## Sizes chosen

| device | before | now | reason |
|---|---|---|---|
| switching pfets XMPP, XMPN | pfet_01v8 w=1.68 l=0.15 | pfet_01v8_lvt w=1.68 l=0.35 | the regular threshold set the rising edge at 1.62 V, -40 C (ss_cold 12.1 to 1.6% with the pull-ups, locked block deck); 0.35 is the kit's shortest lvt pfet; w=0.84 let cell 0's pull-up lead (4.97% at ss_cold), w=3.36 slowed ff_hot 13% |
| switching nfets XMNP, XMNN | nfet_01v8 w=0.84 l=0.15 | unchanged | at ss_cold the cells' skew with the lvt pfets is -100 ps (P side the faster), so the nfet does not limit |
| injection pull-ups XJP, XJN | pfet_01v8 w=2 l=0.5 | pfet_01v8_lvt w=2 l=0.5 | cell 0's pull-up of the same kind as the cells' own, so it tracks them (regular: 6.65% at ss_cold) |
| their switches XFP, XFN | pfet_01v8 w=1.68 l=0.15 | pfet_01v8_lvt w=1.68 l=0.35 | as the pull-ups; W/L 4.8 |
| starve pfets XSPP, XSPN | pfet_01v8_lvt w=8 l=1 | unchanged | every larger device widened the corner spread past the trim (above) |
| starve nfets XSNP, XSNN | nfet_01v8 w=4 l=2 | unchanged | as the pfets |
| dac | | unchanged | P/N ratio 1.44, 92 base units, NB 244 units' worth: the codes 5 to 46 leave the spans above |

The switching pfet's gate on the previous node grows from 0.25 to 0.59 um2 (node gate area
about 3.4 um2 in all); the lvt pfets' area was not changed by the layout here (layout/core.py is
the layout helper's).

## Cell 0 (item 4)

With the lvt pull-ups cell 0 keeps the other cells' edge shape at every corner (the locked table
above), so injection through its starve current was not tried.

## Still open

- The mismatch row: 4.39 to 9.46% on ten samples at tt (schematic with 13.7 fF estimates), two over
  8%. Halving the cells' delay sigma by starve-device area moved the ring's corner behaviour past
  the trim (v6, v8, v9, v14) or cell 0's balance at ff_hot (v17); it needs a cell whose speed does
  not depend on the starve device's drain charge and output resistance, then area.
- The cells' own P/N skew spans -300 to +130 ps over the corners; the spread rows do not need it
  smaller once cell 0 tracks it, and the dac ratio that would centre it costs the trim span.
- Every figure here is the schematic with 13.7 fF a phase node. The drawn ring must be redrawn for
  the lvt switches and pull-ups (pfet_01v8_lvt needs its own implant, and l=0.35 against 0.15);
  at tt the extraction ran about 11 codes above this set-up before, which would leave about 5 LSB
  at ff_hot's top.
- The locked supply at ff_hot is 0.810 mA (no row there; tt 0.660 of 0.75 mA).
