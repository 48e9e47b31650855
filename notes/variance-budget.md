# The delay variance budget of the ring cell and the combiner (DR-26, issue 17 item 2)

`python3 -m raplock.variance` prints the budget. It uses the kit's mismatch coefficients and
sensitivities measured in one block deck, `benches/blocks/ring_sens.sp`. The DR-26 review found
the mismatch term of the sub-period spread and put it on the ring cells. This budget says which
devices set that term, and in what proportion. It gives the lead a table to redo once the new
cell is in place.

## Method

**Threshold sigma, from the kit.** The kit's only mismatch on these devices is a threshold
draw. Its oxide-thickness term is commented out, so there is no current-factor term. The draw is
`sw_mm_vth0_<model> * mismatch_factor * AGAUSS(0,1,1) / sqrt(l*w*mult)`, with
`mismatch_factor = 1` and these coefficients:

| parameter | value (V um) |
|---|---|
| `sw_mm_vth0_sky130_fd_pr__nfet_01v8` | 3.356e-3 |
| `sw_mm_vth0_sky130_fd_pr__pfet_01v8` | 5.856e-3 |
| `sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt` | 1.089e-2 (1.86 times the regular pfet's) |

The two pfets add the draw to `delvto` unscaled. nfet_01v8 is different: its `delvto` multiplies
the whole threshold term, draw included, by the short- and narrow-channel factors
`(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)`. At w=0.84 l=0.15 that product is
2.57, and at w=1 l=0.15 it is 2.36. `raplock.variance` evaluates each model's own `delvto` with
the draw at 1 and at 0, so whatever form the kit uses is carried through.

**Sensitivity, measured.** The deck runs the ring from its netlist:
- biased by the dac at code 32 and loaded by the combiner and the buffer, as
  `benches/ring_alone.sp`;
- free-running, at tt, 27 C.

A DC source in series with a gate shifts that device's threshold exactly. Each run weakens every
device of one group, in every cell, by 10 mV (|Vt| up). The change in the ring period, divided
by the number of devices in the ring, is one device's delay sensitivity `s`.

DR-26 found that a cell's delay error reaches the two sub-periods beside its edge about one to
one. A device's draw dVt therefore acts as an edge error `s dVt` on the crossing it drives.

Two more runs handle the combiner. Each weakens a single device by 10 mV: the switch on A3, then
the current unit under it. Each run reads how far all fourteen output crossings (OUTP - OUTN)
move against P0. The combiner's error is counted through CLK's sub-periods, so a run of edges
moved together counts once. The unit moves six edges together as a level shift.

**The budget.** The budget is the variance of one CLK edge's error:
- for each ring group, `(1/14) sum (s sigma)^2` over its devices in the ring;
- for each combiner group, one device's sub-period measure times sigma^2, since the 14 switches
  are alike and so are the 14 units.

Devices are grouped by the nets on their terminals, so the same code reads an extraction:
- starve: gate on VBP or VBN;
- switching: gate on a phase, channel on the cell's inner node;
- latch: gate on a phase, channel between a phase and a rail;
- injection: gate on cell 0's injection nets.

Preset and tied-off devices are off while the ring runs and are left out. The injection pair
acts on cell 0 only, and only while locked, so the free-running deck cannot see it. It is listed
with its sigma and is not in the total.

## Before: today's sizes

Command: `python3 -m raplock.variance --extracted build/sim_wake_ss_cold/netlists`. These are
the drawn ring and combiner of this branch's `layout/core.py` (unchanged since 311f3b0),
capacitance only, extracted by signoff for the wake run at ss_cold. The run used the deck at tt,
27 C, code 32, and simulated 9 transients in about 12 minutes of one core. The ring ran at
30.14 ns (33.2 MHz), so one crossing takes 2153 ps.

| group | devices in the ring | sigma Vt (mV) | delay per mV of one device (ps) | variance (ps^2) | share of one CLK edge | share of the ring cell |
|---|---|---|---|---|---|---|
| starve P (pfet_01v8_lvt, drawn as 2 fingers w=4 l=1) | 28 | 5.45 a finger (3.85 a device) | 2.93 a finger | 508 | 28.4% | 61.1% |
| starve N (nfet w=4 l=2) | 14 | 1.25 | 8.54 | 115 | 6.4% | 13.8% |
| switching P (pfet w=1.68 l=0.15) | 14 | 11.67 | 0.70 | 67.3 | 3.8% | 8.1% |
| switching N (nfet w=0.84 l=0.15) | 14 | 24.33 | 0.45 | 120 | 6.7% | 14.5% |
| latch P (pfet w=0.55 l=1.3) | 14 | 6.93 | -0.56 | 15.0 | 0.8% | 1.8% |
| latch N (nfet w=0.55 l=3.9) | 14 | 3.34 | -0.73 | 6.0 | 0.3% | 0.7% |
| injection (cell 0 and its gate inverters) | 14 | 5.9 to 55 | not measured | - | - | - |
| combiner switch (nfet w=1 l=0.15) | 14 | 20.41 | 1.19 (largest edge) | 875 | 48.9% | - |
| combiner unit (nfet w=4 l=1) | 14 | 1.84 | 4.06 (largest edge) | 83 | 4.7% | - |

- One crossing's delay sigma, ring cell alone: 28.8 ps (1.34% of the delay). A cell's mean over
  both crossings is 20.4 ps.
- One CLK edge's sigma, ring cell and combiner: 42.3 ps. That is 0.95% of the 4464 ps output
  period, or about 1.3% on one sub-period.

From the cells' netlists instead (`python3 -m raplock.variance`, same deck, no wiring), the ring
runs at 18.64 ns. The shares of the ring cell are then 68.9 / 11.8 / 4.6 / 11.0 / 3.7% (starve
P, starve N, switching P, switching N, latch). The combiner switch is 44.6% of a CLK edge, and
the sigmas are 19.2 ps (ring) and 26.5 ps (edge). The drawn wires slow the phase edges. That
raises every sensitivity, and it raises the switching devices' and the combiner's most.

## Against DR-26

DR-26's figures are for today's sizes, ring cell only. The comparison is with the last column:

| group | DR-26 | this budget (extracted) |
|---|---|---|
| starve P (lvt) | 72% | 61.1% |
| starve N | about 10% | 13.8% |
| switching P | about 10% | 8.1% |
| switching N | 6% | 14.5% |
| latch | 2% | 2.5% |

- **Order and the leading term agree.** The lvt starve pfet is the largest term of the ring
  cell. With the lvt coefficient, its 8 um2 still leaves 3.85 mV, and each mV moves its edge by
  5.9 ps (2.93 for each of its two fingers).
- **The switching nfet is larger here (14.5% against 6%).** The kit scales nfet_01v8's draw by
  its short- and narrow-channel factors: 24.3 mV at w=0.84 l=0.15, against 9.45 mV from
  `A / sqrt(WL)` alone. The switching nfet's share takes some of the starve pfet's, which is why
  that one reads 61% and not 72%. DR-26 does not say how it found its sensitivities. Ours are
  measured at tt on the extracted ring. At ss_cold the switching pfets set cell 0's edge
  (DR-25), so their share there is likely larger than at tt.
- **The combiner is the difference that matters.** DR-26 put the mismatch term on the ring
  cells. The combiner's switches move the two CLK edges they make by up to 1.19 ps per mV, and
  carry 20.4 mV of threshold sigma each. Like the switching nfet, they are minimum-length nfets
  scaled by the kit's factor (2.36). Together they come to 49% of one CLK edge's variance, and
  the units add 4.7%: the combiner outweighs the whole ring cell (46%).
  - Halving every ring sigma takes the edge sigma from 42.3 to only 34.2 ps (-19%).
  - Halving the starve pfet's sigma alone gives 37.5 ps (-11%).
  - Halving the combiner switches' sigma alone gives 33.7 ps.
  - Halving both the ring and the combiner switches gives 22.6 ps.

  This bears on issue 17 item 2: the combiner switch (w=1 l=0.15, 1.5 fF on its phase) needs the
  same scrutiny as the starve devices.

## Limits of this budget

- It is first order: one 10 mV step for each group, and one switch and one unit for the
  combiner. All 14 switches are taken as alike.
- It is free-running at code 32, not locked at the bracketing codes. The step from a cell's delay
  error to the spread relies on DR-26's one-to-one observation. In the locked ring, cell 0's
  injection may absorb part of the accumulated error.
- It is at tt only.
- The combiner's edges are read at OUTP - OUTN's zero crossing, before the buffer. The buffer's
  own mismatch is not in the budget.
- A check that this budget predicts the 100-sample run's sigma is not made. A direct check is
  still to do: one `lock` sample with one combiner switch's threshold moved.

## After: the new cell

Command: `python3 -m raplock.variance --extracted build/sim_cs113_tt/netlists --work
build/variance_after`, on the final circuit of issue 17: the ring cell with lvt switching pfets
and pull-ups (notes/spread-cell.md), the combiner's switches at l=0.4 and units at l=1.5
(notes/comb-switch-matching.md), the shielded phase wires (notes/layout-ring-redraw.md) and the
113-unit dac base; the netlists are signoff's capacitance-only extraction of the ring and
combiner for the codestep run at tt. Same deck as before: tt, 27 C, code 32, 10 mV offsets.

| group | devices | sigma Vt (mV) | delay per mV of one device (ps) | variance (ps^2) | share of the total | share of the ring cell |
|---|---|---|---|---|---|---|
| starve P | 28 in the ring, X12, X14, X17, ... | 5.45 | 3.184 | 601 | 63.6% | 83.3% |
| starve N | 14 in the ring, X23, X47, X66, ... | 1.25 | 7.037 | 77.9 | 8.2% | 10.8% |
| switching P | 14 in the ring, X7, X13, X18, ... | 14.20 | 0.094 | 1.8 | 0.2% | 0.2% |
| switching N | 14 in the ring, X8, X16, X20, ... | 24.33 | 0.220 | 28.6 | 3.0% | 4.0% |
| latch P | 14 in the ring, X11, X36, X53, ... | 6.93 | -0.380 | 6.92 | 0.7% | 1.0% |
| latch N | 14 in the ring, X3, X9, X21, ... | 3.34 | -0.682 | 5.19 | 0.5% | 0.7% |
| injection | X2, X15, X28, X32, ... | 10.89, 14.20, 16.07, 16.50, 24.33, 55.45 | not measured | - | - | - |
| comb switch | X30 (one of 14) | 8.42 | 1.300 | 168 | 17.8% | - |
| comb unit | X7 (one of 14) | 1.47 | 4.004 | 55.1 | 5.8% | - |

- ring period 30.29 ns, one crossing's delay 2163 ps;
- one crossing's delay sigma, ring cell alone: 26.9 ps (28.8 ps before);
- one CLK edge's sigma, ring cell and combiner: 30.7 ps (42.3 ps before).

The combiner's share of a CLK edge fell from 53.6% to 23.6%, and the lvt switching pfet's
sensitivity from 0.70 to 0.09 ps a mV: the switches no longer set the edge. What is left is the
ring cell's starve pfet, 83% of the cell and 64% of a CLK edge. Four times its gate area
(attempt 9, notes/spread-cell.md) changed the cell's corner behaviour more than the trim could
hold, so it is unchanged; it is the next lever for the mismatch row (DR-26), together with a
trim that can hold it.
