# The combiner's switches and units matched (issue 17 item 2, DR-26)

The variance budget (notes/variance-budget.md) put about half of one CLK edge's timing variance on
the combiner's fourteen switches. They were nfet_01v8 w=1 l=0.15. The kit multiplies that model's
threshold draw by its short- and narrow-channel factors, 2.36 at that size, so each switch had a
sigma Vt of 20.4 mV. The ring cell's devices are not touched here; another branch resizes them.

## Sizes chosen

| device | was | now | sigma Vt (kit) | why |
|---|---|---|---|---|
| switch XMSA/XMSB (14) | w=1 l=0.15 | w=1 l=0.4 | 20.4 to 8.42 mV | l=0.4 takes the kit's factor from 2.36 to 1.59; w stays 1, which keeps the phase load and the slice's width |
| unit XMUA/XMUB (14) | w=4 l=1 | w=4 l=1.5 | 1.84 to 1.47 mV | once the switches were long, the units were the larger half of the combiner's variance (below) |
| reference diode XMREF, tail XMXT | l=1 | l=1.5 | - | the same length as the units, so u = 2.86 Iref and Ix = 0.7 u hold |

- **Why not wider.** The sigma falls as 1/sqrt(WL) either way, but width adds gate on the ring's
  phase node for no more than length does. Of the sizes that halve the sigma, w=1 l=0.35 (9.35 mV)
  and w=1 l=0.4 (8.42 mV) have the least gate area. w=0.8 l=0.4 (10.2 mV) halves it exactly and
  leaves no margin. w=1 l=0.5 (7.15 mV) costs 25% more gate than l=0.4. l=0.4 is the middle of
  the 0.3 to 0.5 range.
- **Why not l=2 for the units.** At l=2 a slice is 16.6 um wide against the ring's cell pitch of
  16.7 um, which leaves no room between slices. At l=1.5 a slice is 15.6 um wide.
- **The switches still steer.** The steering check is a scratch copy of benches/blocks/comb.sp
  with the extracted combiner, at all five corners. It reads the phase voltage at which the A0
  switch carries 10% and 90% of its largest current. The phases are 1.25 ns linear ramps through
  1 kohm.

  | corner | 90% at (V) | before the phase's 90% point (ns) | at l=0.15 (V) |
  |---|---|---|---|
  | tt | 1.28 | 0.24 | 1.12 |
  | ss_cold | 1.23 | 0.18 | 1.13 |
  | ff_hot | 1.33 | 0.28 | - |
  | ff_cold | 1.22 | 0.36 | - |
  | ss_hot | 1.33 | 0.10 | - |

  The l=0.15 column is from the same copy, run at tt and ss_cold only. The longer switch turns
  on 0.1 to 0.16 V later, near the top of the phase's swing, and is still fully on before
  the ramp ends. The closest case is ss_hot, with 0.10 ns to spare.

## Load on the ring's phase nodes

Gate load is read by benches/blocks/comb_load.sp: the switch's cgg at tt, with A0 swept 0 to
1.8 V and three switches on each side, averaged over the sweep. Wire load is the capacitance on
the A0 pin in the extraction (`signoff extract signoff/raplock_comb.toml`).

| | l=0.15 | l=0.4 | added |
|---|---|---|---|
| switch cgg, mean over the swing | 0.63 fF | 1.86 fF | +1.23 fF |
| switch cgg, range over the swing | 0.36 to 0.85 fF | 0.89 to 2.52 fF | - |
| wire on A0 (extracted) | 2.21 fF | 2.10 fF | -0.11 fF |

So each phase node gains about 1.1 fF net: +1.23 fF of gate, less 0.11 fF of wire. In the
extraction, A0's coupling to OUTN and to the switch's source falls by 0.18 fF, and its
capacitance to VSS rises by 0.05 fF.

The units' gates are on vbn, not on a phase.

Effect on the ring: the free-running period at code 32 and tt, from the budget's nominal runs:

| netlists | before | now | change |
|---|---|---|---|
| extracted | 32.561 ns | 33.010 ns | +1.38% |
| schematic | 20.241 ns | 20.731 ns | +2.4% |

The dac steps about 0.6 to 0.8% a code, so the wake-up search lands about two codes higher at
tt. Trim range is checked at tt only here (wake bench, below). The other corners' codes are still
to run.

## The budget before and after

`python3 -m raplock.variance --extracted DIR --work DIR2` was run at tt, 27 C and code 32. The ring
is this branch's, extracted. The combiner is one of:
- l=0.15, drawn and extracted from the committed layout before this change: build/var_before_ext;
- the new sizes: build/var_u15_ext;
- the step between them, switches l=0.4 with units l=1: build/var_after_ext.

"Combiner" sums the switch and unit rows. "Share" is the share of one CLK edge's variance.

| run (extracted) | switch (ps^2) | unit (ps^2) | combiner sigma | combiner share | CLK edge sigma | ring cell sigma |
|---|---|---|---|---|---|---|
| before: switch l=0.15, unit l=1 | 1040 (46.7%) | 95.5 (4.3%) | 33.7 ps | 50.9% | 47.2 ps | 33.1 ps |
| switch l=0.4, unit l=1 | 183 (12.7%) | 139 (9.6%) | 17.9 ps | 22.3% | 38.0 ps | 33.5 ps |
| after: switch l=0.4, unit l=1.5 | 185 (13.5%) | 63.3 (4.6%) | 15.8 ps | 18.1% | 37.0 ps | 33.5 ps |

The same on the cells' netlists. These runs have no wiring, so every sensitivity is smaller. They
are `--comb FILE` runs against the same ring: build/var_before, build/var_after_sch and
build/var_cand.

| run (schematic) | switch (ps^2) | unit (ps^2) | combiner sigma | combiner share | CLK edge sigma |
|---|---|---|---|---|---|
| before | 403 (41.6%) | 26.7 (2.8%) | 20.7 ps | 44.4% | 31.1 ps |
| switch l=0.4, unit l=1 | 70.0 (10.3%) | 44.6 (6.6%) | 10.7 ps | 16.9% | 26.1 ps |
| after: unit l=1.5 | 71.3 (10.9%) | 20.7 (3.1%) | 9.6 ps | 14.1% | 25.6 ps |

- **Switches.** The new switches cut their own term by 5.7 in variance (2.4 in sigma), as the kit's
  sigma says. The sensitivity stays about 1.3 ps per mV on the extraction.
- **Units.** With the switches at l=0.4, a unit's error moves the edges more: 4.4 to 5.0 ps per mV
  extracted, and 2.2 to 2.7 schematic. The longer switch turns on more slowly, so the level step
  that a unit's current error makes shifts the crossing further. That raised the units from 4% to
  10% of the edge, and the combiner's sigma fell only to 0.53 of its old value. Units at l=1.5
  (1.47 mV, 4.2 ps per mV) take that back. The combiner's sigma goes from 33.7 to 15.8 ps (0.47 of
  its old value), its share of a CLK edge's variance from 50.9% to 18.1%, and the edge sigma from
  47.2 to 37.0 ps (extracted).
- **The ring cell.** Its own term does not move (33.1 against 33.5 ps a crossing). It is now most
  of what is left: the starve pfet alone is two thirds of a CLK edge's variance.

## Checks of the blocks that see the combiner

All runs are `signoff sim signoff/raplock.toml BENCH --corner C`, with the extracted ring and
combiner. The run folders' netlists hold the new devices: the 14 units, MREF and MXT at l=1.5,
the switches at l=0.4. Kind models labels every figure "schematic" (tool notes).

| run | figure | limit |
|---|---|---|
| gateoff tt (build/sim_gateoff_tt) | gate_close 24.98 ns; gate_no_runt 51.47% | <= 40 ns; >= 45% |
| gateoff ss_cold (build/sim_gateoff_ss_cold) | gate_close 30.91 ns; gate_no_runt 48.22% | <= 40 ns; >= 45% |
| bufstart tt (build/sim_bufstart_tt) | buf_start 21.53 ns | <= 100 ns |
| bufstart ss_cold (build/sim_bufstart_ss_cold) | buf_start 30.94 ns | <= 100 ns |
| wake tt, --samples 0 (build/sim_wake_tt) | code 41; spread 5.73%; spur 38.7 dB (+/-64 MHz 28.3 dB); locked current 0.662 mA; free-running error 0.12%; READY 5.268 us | spread <= 8%, spur >= 18 dB, current <= 0.75 mA |
| wake tt, switches l=0.4 with units l=1 (build/sim_wake_tt_l04) | code 40; spread 4.11%; spur 38.5 dB (+/-64 MHz 34.8 dB); locked current 0.670 mA; free-running error 0.47%; READY 5.268 us | as above |

- clk_min_high is not printed by this branch's post-processing, so it has no figure here.
- There is no wake run on this ring with the old combiner, so the code shift at tt is the
  period's estimate above, not a measured pair.
- The mismatch row (`subperiod_spread_mismatch`, ten samples of lock) was not run.

The combiner's own checks:
- `signoff run signoff/raplock_comb.toml`: SIGNOFF PASS. comb_toggles is 28 at tt, ss_cold and
  ff_hot. out_swing_mv is 608.4, 469.9 and 711.2 mV (624.3, 484.9 and 734.4 mV before,
  notes/layout-comb-output-load.md).
- benches/blocks/comb.sp with the extracted combiner, at the five corners (a scratch copy with
  each corner's models and its res/cap corner):

  | corner | CLK | duty | CNT at 1.35 x and 0.74 x | first pulse | comb current | swing |
  |---|---|---|---|---|---|---|
  | tt | 224 MHz | 51.5% | 7 f within 0.002% | 51.5% | 315 uA | 650 mV |
  | ss_cold | 224 MHz | 48.4% | 7 f within 0.002% | 48.4% | 242 uA | 517 mV |
  | ff_hot | 224 MHz | 52.8% | 7 f within 0.002% | 52.8% | 396 uA | 746 mV |
  | ff_cold | 224 MHz | 51.2% | 7 f within 0.002% | 51.2% | 342 uA | 805 mV |
  | ss_hot | 224 MHz | 51.4% | 7 f within 0.002% | 51.4% | 277 uA | 475 mV |

- `signoff run signoff/raplock_ring.toml`: SIGNOFF PASS (ring_alone f at code 32: 31.57 MHz at tt, 32.86 at ss_cold, 26.31 at ff_hot).

The two wake runs differ only in the units, whose gates are on vbn and not on a phase. Yet the
nominal spread went from 4.11% (code 40, free-running error 0.47%) to 5.73% (code 41, 0.12%).
The +/-64 MHz spur went from 34.8 to 28.3 dB. Both are within their rows, but the spread leaves
2.3 points for mismatch, not 3.9. DR-26 finds the spread follows the bracketing codes' detuning
(about 3.6 points per 1%), which may account for this. It is not shown here.

## Open
- Why the nominal wake spread at tt is 5.73% with the new units against 4.11% with the old
  (above): a wake at tt with the old combiner on this ring, and the lock bench's pattern at the
  two bracketing codes.

- The mismatch row on ten samples, and the budget redone once the ring cell's new starve devices
  are in.
- The wake at the other four corners: the phase load moved the ring's period at code 32 by +1.38%.
