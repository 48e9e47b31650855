# layout: the ring redrawn for larger starve devices, and its P and N nodes balanced

Issue 17, item 5. Two changes to layout/core.py: the ring cell now takes its sizes from RING_CELL
alone, for the sizes that the ring's redesign may bring; and the ring wires are drawn so that the P
node and the N node of each cell carry the same wiring.

## Sizes from the table

A resize is the RING_CELL table alone, with the same sizes in cells/raplock_ring.spice, which LVS
compares with the drawing. `plan()` chooses the starve devices' shapes and the cell pitch:
- SP (P row 1, outside the injection stack): 1 to 4 fingers of w/nf on one diffusion, neighbours
  sharing a contact column.
- SN (N row 1): 1 or 2 horizontal fingers, or one finger standing upright (channel along y, source
  row on the VSS strip, drain row under band T1, gate contacted on the zone's side). A long l fits
  the pitch only upright.
- Of the shapes that fit, it keeps the one with the least phase wire: two pitches of met4 ring
  wire, plus the height of P row 1, which the met3 phase connectors climb. The pitch is set by the
  widest row plus 0.45 um to the cell's edge, rounded up to 0.1 um, and is never under 15.6 um.
  The rows' heights follow the widest device in each row.
- An lvt MP is padded 0.4 um on its outer side only: nothing in P row 2 lies in the zone. A wider
  MN raises band T2.

Two rules came up only in a taller cell, and both now hold at every size:
- Latch-up (Magic LU.2, LU.3: diffusion 15 um or more from a tap): there is now a substrate tap
  under T1 and a well tap in P row 2 at each zone centre, on the rail stubs.
- via.2: with MP at l=0.35, LP's drain stub landed 0.25 um from RN's on the same met2 row. Two stubs
  that land closer than 0.35 um now share one via, their met1 joined.

Trial sizes (the brief's): MP = ('plvt', 1.68, 0.35), SP = ('plvt', 8, 4), SN = ('n', 4, 8).
`plan()` draws SP as one finger of w=8 beside the stack and SN upright. The pitch is 16.9 um: SP
beside the stack needs it, and P row 2 with the lvt MP alone would need 16.7 um.

| sizes | cell pitch | raplock_ring | area | raplock_comb |
|---|---|---|---|---|
| committed (SP 8/1, SN 4/2, MP p 1.68/0.15) | 15.6 um | 135.50 x 28.78 um | 3899.7 um2 | 135.50 x 28.15 um |
| trial (SP plvt 8/4, SN 4/8, MP plvt 1.68/0.35) | 16.9 um | 144.60 x 38.08 um | 5506.4 um2 | 144.60 x 28.15 um |

At the trial sizes, SN upright adds 5.3 um of height below the phase band, and SP's single finger
adds 4 um in P row 1. Before the taps and the new ring wires went in, the committed sizes drew the
same GDS as before, shape for shape (klayout LayoutDiff).

These sizes, drawn by d48862f, ran DRC and LVS clean (scratch configuration, `--only drc,lvs`),
each with cells/raplock_ring.spice edited to match. The last column is the largest P/N difference
on the phase nodes in `signoff extract`:

| SP | SN | MP, MN | pitch um | ring um | P/N max fF |
|---|---|---|---|---|---|
| plvt 8/1 | 4/2 | p 0.15 (committed) | 15.6 | 135.50 x 28.78 | 0.260 |
| plvt 8/4 | 4/8 | plvt 0.35 (trial) | 16.9 | 144.60 x 38.08 | 0.266 |
| plvt 4/4 | 2/4 | plvt 0.35 | 16.9 | 144.60 x 30.08 | 0.256 |
| plvt 4/2 | 2/8 | plvt 0.35 | 16.7 | 143.20 x 34.08 | 0.266 |
| plvt 8/4 | 4/8 | plvt 0.35, MN w 1.68 | 16.9 | 144.60 x 38.92 | 0.255 |
| plvt 16/2 | 4/8 | plvt 0.35 | 18.3 | 154.40 x 38.08 | 0.327 |
| plvt 16/2 | 8/4 | plvt 0.35 | 19.1 | 160.00 x 36.78 | 0.343 |
| plvt 16/4 | 4/8 | plvt 0.35 | 16.9 | 144.60 x 46.08 | 0.320 |
| plvt 16/4 | 8/8 | plvt 0.35 | 26.3 | 210.40 x 38.08 | 0.428 |

What a larger device breaks:
- An upright SN is w wide. Above w of about 4.2 um at a long l it widens the pitch: w=8 l=8 gives
  26.3 um, and every ring wire (two pitches) and the combiner's outputs grow with it.
- SP of w=16 goes to two fingers: a 18.3 um pitch (l=2). At l=4 it stays one finger, 16 um tall,
  and the cell grows to 46 um.
- A taller P row 1 lengthens every phase connector by the same amount. A wider pitch lengthens
  every ring wire by twice the step, and OUTP and OUTN by seven times it.

## P/N balance

Check: `make balance` (signoff extract, then `python3 -m raplock.pnbalance NETLIST --max 0.5`).
It sums each node's capacitors in the capacitance-only extraction, couplings included, and
prints each pair.

Cause: the P/N difference came from the ring wires, not from the cells. The cells' inner nodes
differed by 0.18 fF at most (the largest in cell 3, at the ring's right edge), and the junction
areas and perimeters not at all.
- Each input connector climbed only to its own met4 row. P_i and N_i lay 3 to 8 rows apart, so one
  twin's connector was up to 13 um of met3 longer than the other's: P2 (row 8) against N2 (row 0)
  gave +1.86 fF.
- The two wires of a pair met different neighbours over different lengths. P3 overlapped N4 over
  21.9 um on the next row, and N3 overlapped P4 over 14.9 um.

Fix, by drawing:
- N_i now lies on the mirror row of P_i's (row 10 - k of eleven met4 rows, the middle one empty).
- The twins span the same x, the union of the two spans. Each P wire then meets its twin's
  neighbours' twins over the same lengths. Every union is padded towards the ring's inside to one
  length, two pitches plus both connectors (35.1 um at 15.6 um): the fourteen met4 wires stay
  equal, as the phase wires do.
- The input connectors of a pair are equally long: both climb to the higher twin's row.
- Wires that overlap on neighbouring rows stay within 2/14 of a period of each other. Only wire
  ends may meet over 4 um or less.
- The assignment is the one with the least P/N difference in the extraction at both size sets,
  out of those that keep these rules. They were enumerated over the committed geometry, and the 32
  best by wire overlap and phase were extracted at both sizes. The rows are P0 N4 / P3 / N5 /
  N2 P6 / P1 / (empty) / N1 / P2 N6 / P5 / N3 / N0 P4. core.py asserts the mirror and the phase
  rule, so a resize that breaks either stops the drawing.

P/N difference on the phase nodes, C(P_i) - C(N_i) in fF, cells 0 to 6:

| run | 0 | 1 | 2 | 3 | 4 | 5 | 6 | max | mean node |
|---|---|---|---|---|---|---|---|---|---|
| committed sizes, before: pex netlist of `signoff run signoff/raplock_ring.toml` at 311f3b0 | +0.79 | -1.15 | +1.86 | +0.07 | +1.32 | +1.43 | -1.26 | 1.864 | 14.26 |
| committed sizes, after: pex netlist of `signoff run signoff/raplock_ring.toml` at d48862f | +0.26 | +0.08 | -0.21 | +0.18 | -0.19 | -0.11 | +0.19 | 0.260 | 15.54 |
| trial sizes, before: the old rows and connectors drawn at the trial sizes, `signoff extract` (scratch) | +1.21 | -1.40 | +2.32 | -0.28 | +1.66 | +1.97 | -1.46 | 2.315 | 15.07 |
| trial sizes, after: pex netlist of `signoff run signoff/raplock_ring.toml` (d48862f, scratch trial edit) | +0.27 | +0.01 | -0.25 | +0.24 | -0.18 | -0.18 | +0.24 | 0.266 | 16.50 |

The cost is wiring. A phase node carries 15.54 fF against 14.26 fF, at the committed sizes:
- 0.40 fF comes from the twins' shared spans and the eleven rows (measured with connectors to their
  own rows only: 14.66 fF, but 2.16 fF of P/N difference).
- 0.88 fF comes from the equal connectors: their extra met3 passes under other phases' met4 wires.
- raplock_ring.wiring_fF is 606.3 fF (was 596.0). Most of the increase is coupling between phase
  nodes, which the per-node sum counts on both nodes.

ring_f_code32 (benches/ring_alone.sp, extracted, `signoff run signoff/raplock_ring.toml`) fell from
34.82 / 31.83 / 31.43 MHz at 311f3b0 to 33.32 / 30.47 / 30.14 MHz at d48862f (tt / ss_cold / ff_hot).
That is 4.3% at tt, still inside the band of 25.6 to 43.2 MHz. The whole IP's benches (signoff/raplock.toml)
simulate this extraction too, and were not rerun here.

Tried on the way (`signoff extract`, committed / trial sizes):
- First cut (498058f): spans united after padding, so wires of 35.1 and 37.5 um, and other rows.
  0.241 / 0.259 fF at most, 15.73 fF a node; ring_f_code32 33.01 / 30.19 / 29.85 MHz
  (`signoff run`, SIGNOFF PASS). Replaced to keep the fourteen ring wires equal.
- Only the connectors equalized, on the old rows: 0.52 / 0.38 fF at most, 15.15 fF a node. Cell 3
  stayed over the 0.5 fF limit, through its P3/N4 against N3/P4 overlaps.
- All input connectors up to the top row: 0.54 fF at most, 15.6 fF a node.
- Mirrored rows on nine met4 rows (with wire ends of opposite phase meeting over up to 4 um): 0.31
  fF at best at both sizes, 15.60 fF a node, against 0.27 fF and 15.54 fF on eleven rows.

## Sign-off

Committed sizes (d48862f):
- `signoff run signoff/raplock_ring.toml`: SIGNOFF PASS. DRC clean, LVS matched, and the fault
  ring_pins_p3_n3 was caught by LVS.
- `signoff run signoff/raplock_comb.toml`: SIGNOFF PASS, comb_toggles 28 at tt, ss_cold and ff_hot.
  Its GDS is the same as at 311f3b0, shape for shape (klayout LayoutDiff).

Trial sizes (d48862f with scratch edits of RING_CELL and cells/raplock_ring.spice, since restored):
- `signoff run signoff/raplock_comb.toml`: SIGNOFF PASS, comb_toggles 28 at tt, ss_cold and ff_hot.
  raplock_comb.wiring_fF was 215.5 fF (208.7 at 15.6 um): its outputs grow with the ring's width.
- `signoff run signoff/raplock_ring.toml` with only the ring's netlist edited: SIGNOFF FAIL, on
  spec alone. DRC, LVS, pex and the fault (ring_pins_p3_n3, caught by LVS) all passed, and
  raplock_ring.wiring_fF was 749.1 fF. ring_f_code32 gave no value at any corner: fewer than 6
  rises of P0 in 600 ns. The cause is the circuit, not the drawing: the dac's VBP and VBN diodes
  kept l=1 and l=2, while the starve devices they mirror into went to l=4 and l=8, so the ring's
  current fell about four-fold.
- `signoff run signoff/raplock_ring.toml` again, with the dac's VBP diode and mirror (XMVBP, XMMIR,
  l=1 to 4) and VBN diode (XMVBN, l=2 to 8) lengthened to match in a scratch edit: SIGNOFF FAIL,
  again on spec alone, with DRC, LVS, pex and the fault passing. ring_f_code32 read 46.89 MHz at
  tt and 46.71 MHz at ss_cold, and gave no value at ff_hot.
- At ff_hot the extracted ring oscillates, but late. The same deck, rerun by hand in its run folder
  with wrdata added, gave the first P0 rise at 156 ns. VBN was 0.54 V at 160 ns and reached 1.14 V
  only at about 360 ns: the fourteen SN gates, 448 um2 in all, hang on VBN. The ring ran at
  32.0 MHz once settled (its last five periods), but the bench counts rises 6 to 14 in 600 ns and
  saw 12.
- The same scratch circuit on the schematic (`signoff sim signoff/raplock_ring.toml ring_alone
  --corner ff_hot --schematic`, no wire load) gave 106.02 MHz at ff_hot.
- So the trial sizes are drawn clean, but the scratch circuit around them is not a design: the
  bias settling and the dac's sizes belong to the ring's redesign. The ring's sign-off at the
  trial sizes stays open until that redesign is in.

## Phase wires shielded

Issue 17, item 5, second part. The balanced drawing above left large coupling capacitors between
the fourteen phase nodes, unequal from cell to cell: P_i and N_i switch in antiphase, so their
coupling counts about twice. `python3 -m raplock.pnbalance` now prints a second table, the
extraction's capacitors between phase nodes (build/extracted/raplock_ring.spice, `make balance`).

Where it came from: the output connectors of P_i and N_i (met3, 1.9 um apart, the ring's whole
height), each output connector beside the input connector from the previous cell (0.8 um apart),
and the met4 ring wires on neighbouring rows (1.33 um pitch, 0.99 um apart); P1 and N1 on rows 4
and 6, either side of the empty row, gave the largest term.

The drawing now has a VSS met3 wire at each zone centre, between P_i's and N_i's connectors (via2
to VSS2), and a VSS met4 wire between every two rows of ring wires (0.325 um from each), tied to
the centre wires by via3. The input connectors moved from 2.35 to 2.6 um off the zone centre.

Coupling in fF, capacitance-only extraction, P_i with i+1 its ring neighbour; "node" is the
total on each phase node (P and N out rows of the first table):

| drawing | Pi-Ni | Pi-P(i+1), Ni-N(i+1) | Pi-N(i+1), Ni-P(i+1) | phase-to-phase per node | node |
|---|---|---|---|---|---|
| before (cd18a1a) | 2.46 to 3.63 | 1.17 to 1.92 | 0.35 to 1.79 | 7.56 to 9.73 | 15.19 to 16.32 |
| met3 shields, met4 one on the empty row (B) | 1.89 to 1.99 | 0.56 to 1.19 | 0.34 to 1.78 | 5.34 to 7.38 | 17.55 to 18.46 |
| met3 centre and side shields, met4 shields (A) | 1.82 to 1.93 | 0.54 to 0.75 | 0.25 to 0.53 | 3.69 to 4.54 | 20.58 to 23.10 |
| committed: met3 centre, met4 shields (C) | 1.85 to 1.97 | 1.04 to 1.45 | 0.27 to 0.56 | 5.08 to 6.17 | 19.31 to 21.74 |

(A had also a VSS met3 wire between each output connector and its input connector, 0.325 um from
each.) The P_i-N_i term left, about 1.9 fF, is the same in every cell: it is inside the cell (the
L2/L3 rows of OPX and ONX side by side across the zone, each connector crossing the other's row)
and the shields do not reach it. Cells 0 and 4 carry about 2 fF less in all: their wires (P0, N4,
N0, P4) are on the outer met4 rows, with a shield on one side only.

Wake at tt, extracted ring and combiner, no mismatch (`signoff sim signoff/raplock.toml wake
--corner tt --samples 0`), all on this branch (97-unit dac base):

| drawing, run | subperiod_spread_pct | spur_dbc | trim_code | free_run_error_pct |
|---|---|---|---|---|
| before, build/sim_wake_tt_base | 5.95 | 37.59 | 32 | 0.176 |
| B, build/sim_wake_tt_B | 4.51 | 38.19 | 33 | 0.035 |
| A, build/sim_wake_tt_A | 2.58 | 37.93 | 47 | 0.362 |
| C (committed), build/sim_wake_tt | 1.61 | 38.27 | 46 | 0.070 |

All rows of the wake bench were met in the four runs. The shields cost trim range: at tt the trim
chose code 46 in place of 32 (of 63), since each phase node carries about 5 fF more; the slow
corners' trim span with the shields has not been run (codestep at ss_cold, open). C's spread is
below A's although A's coupling is lower; A's extra 1.3 fF a node and its larger code may account
for it, but one run each does not tell.

The brief's 4.12% (code 38) was taken with the 92-unit dac base; on this branch the unshielded
drawing gave 5.95%, and that is the figure to compare against.

Failure, and its fix: A failed `signoff run signoff/raplock_ring.toml` on spec alone:
ring_f_code32 read 25.55 MHz at ff_hot (at least 25.6; 3 values 25.55 to 31.26), because its
shields added about 6.5 fF to each phase node. DRC, LVS, pex and the fault passed. Leaving out the
two side shields of each zone (layout/core.py, SIDE_SHIELDS = False) takes off 1.3 fF a node:
C passes with ring_f_code32 25.79 MHz at its worst corner, though P_i-P_(i+1) rises again to
1.0 to 1.45 fF. To get A's coupling back, the ring's free-running frequency at code 32 needs about
1% of headroom at ff_hot, from the cell or the dac, not from the drawing.

Sign-off of the committed drawing (C):
- `signoff run signoff/raplock_ring.toml`: SIGNOFF PASS. DRC clean, LVS matched, the fault
  ring_pins_p3_n3 caught by LVS, ring_f_code32 at least 25.79 MHz.
- `make balance`: largest |P - N| 0.384 fF (0.256 before), mean 0.177 fF.
- `signoff run signoff/raplock_comb.toml`: SIGNOFF PASS (DRC, LVS, pex; comb_toggles 28, wiring_fF
  214.5). raplock_comb is drawn as before: the ring's width and zone centres did not move.
