# model: trim curve, injection lock, edge train and wake-up time

`raplock/model.py` is the behavioural model of raplock. Its parameters come from the command bench
`model` (`python3 -m raplock.model_bench`), which simulates the blocks at the corner in two plain
ngspice decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and then prints the model's figures.
Detuning d is REF's frequency against the ring's free-running frequency, minus one.

## Equations

Trim curve. The free-running output frequency (seven times the ring's) is fitted against the code
by one quadratic through the three measured codes of each half of the range (0, 16, 31 and 32, 48,
63), so the MSB carry keeps its own step. The calibrated code is the one that
the logic's search chooses on the fitted curve (below), and REF's period in the lock deck is set
from that code's fitted frequency.

Lock strength. Adler's locked phase obeys sin(theta) = d / K. K is fitted to P0's locked phase at
the three detunings run, as 1/K so that a phase that hardly moves gives a large K. The settling
from the restart phase after PRE's release is the time that Adler's equation, dtheta/dn =
2 pi (d - K sin theta) per reference period, takes to bring the frequency error within 0.1%. It
is evaluated from the worst measured restart offset at plus and minus the calibration residual,
which is half an LSB at the calibrated code, one half-cycle of the count and the 0.3% bound of the
inj_shift row.

Edge train. CLK has one edge at each of the ring's fourteen transitions a period, rising at P0's
rise. Locked at d, the period changes by dT = T0 (1/(1+d) - 1). Cell 0 takes a share of dT at the
edge of its rising transition and the rest at its falling one (DR-1), and any part it does not
take is spread evenly over all fourteen intervals. The takes are the slopes of cell 0's rising and
falling delays (from its previous cell's crossing of P and N to its own), against the other cells'
mean, fitted linearly in dT over the three runs. The free-running pattern is CLK's measured
pattern less the modelled correction, averaged over the runs, so it carries the half-period
asymmetry (INJP/INJN skew, P/N mismatch). The spurs at +/-32 and +/-64 MHz are those of
`measure.clock_spurs` over 16 reference periods of the modelled edges.

Detuning range. Each side is the smallest |d| at which the +/-32 MHz spur reaches 18 dB below the
carrier, or at which a modelled interval of cell 0 reaches zero (cell 0 can no longer take the
correction), searched up to the smaller of K and 25%. `detune_pct` is the smaller side.

Wake-up time. The steps are counted from `rtl/raplock_ctrl.sv` (START_WAIT, SETTLE, COUNT,
INJ_WAIT, SYNC and the trim width, parsed from the source): SYNC + 1 cycles for EN, START_WAIT -
SETTLE, seven windows of SETTLE + COUNT + SYNC, one cycle of preset, INJ_WAIT and SYNC + 1 cycles
from OE to READY, 169 cycles (5.281 us) with the present parameters. Lock is at the release plus
the modelled settling; the wake time is the later of READY and lock, and `lock_after_oe_ns` is
non-zero when the settling outlasts INJ_WAIT.

## Bench

| deck | blocks | what it runs | simulated |
|---|---|---|---|
| model_trim | dac, ring, comb, buf | INJ_EN low, TRIM 31, 32, 16, 0, 48, 63 in one transient; ring periods of every P phase from 35 ns after each step | 710 ns |
| model_lock | raplock (all five) | at the calibrated code, PRE released on a REF edge three times: REF at 0%, -2.5% and +2.5% detuning (its period stepped at each preset), 6, 16 and 16 reference periods of figures after 4, 5 and 5 periods of settling | 1.82 us at tt |

Figures of each locked run: P0's restart phase (first rise after the release against REF) and
locked phase, the transistor's settling (`measure.settle_periods`), CLK's spur and spread, the
ring's crossing pattern and CLK's pattern. A run that does not lock gives K from its beat instead
(f0 sqrt(d^2 - K^2)) and no spur. The decks use no `meas`, so the bench has no `may_fail`.

## Figures at the five corners

Runs: `signoff sim signoff/raplock.toml model --corner C --out build/sim_model_C`, one each, with
the committed bench (ring and combiner extracted, std, dac and buf schematic, nominal devices),
three at once. The CPU rows are the two ngspice runs as the bench prints them; the whole command took
229 to 330 s of user time (3 min 50 s to 5 min 36 s of wall time). A side printed as 25% met the
search's cap.

| figure | tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|---|
| calibrated code | 26 | 45 | 40 | 38 | 27 |
| its free-running frequency (MHz) | 223.7 | 223.9 | 224.2 | 224.6 | 224.5 |
| code 0 (MHz) | 185.5 | 180.1 | 154 | 156.1 | 193.6 |
| code 63 (MHz) | 274.7 | 240.3 | 262.8 | 267.3 | 262.3 |
| LSB at the code (%) | 0.6434 | 0.4145 | 0.7584 | 0.776 | 0.4875 |
| fitted K (%) | 567.1 | 328.2 | 779.4 | 756.5 | 255.2 |
| share at P0's rise | 0.5013 | 0.5006 | 0.5 | 0.4991 | 0.4997 |
| transistor spur at -2.5% (dB) | 39.5 | 29.53 | 40.21 | 28.95 | 35.84 |
| model spur at -2.5% (dB) | 39.38 | 29.57 | 40.18 | 28.95 | 35.7 |
| transistor spur at +2.5% (dB) | 39.13 | 33.3 | 38.7 | 28.49 | 37.72 |
| model spur at +2.5% (dB) | 39.19 | 33.03 | 38.64 | 28.52 | 37.58 |
| spur_error_db | 0.1205 | 0.2706 | 0.05898 | 0.02507 | 0.1321 |
| detune_low_pct | 25 | 25 | 25 | 23.59 | 25 |
| detune_high_pct | 16.42 | 17.49 | 15.02 | 15.47 | 17.08 |
| detune_pct | 16.42 | 17.49 | 15.02 | 15.47 | 17.08 |
| calibration residual (%) | 1.068 | 0.9537 | 1.126 | 1.134 | 0.9902 |
| spur_dbc at the residual | 39.72 | 30.59 | 39.38 | 29.06 | 36.65 |
| spur64_dbc at the residual | 26.91 | 22.18 | 27.3 | 25.64 | 25.63 |
| modelled settling (REF periods) | 0.06464 | 0.1006 | 0.0516 | 0.05109 | 0.2059 |
| wake_us | 5.281 | 5.281 | 5.281 | 5.281 | 5.281 |
| model_trim CPU (s) | 55.27 | 47.42 | 49.4 | 66.13 | 48.34 |
| model_lock CPU (s) | 205.3 | 182.2 | 206.8 | 262.2 | 178.1 |

All three detuning runs locked at every corner, and P0's period was within 0.1% of REF's
0.51 to 1.52 reference periods after each release. The locked phase moved by only 0.4 to 1.1
degrees over +/-2.5%: P0's rise follows REF's falling edge (16.5 ns after its rise at tt), so the
injection pins the phase and the fitted K is several times 100%. K therefore does not bound the
range. The bound is cell 0's delay, which would reach zero at +15 to +18% detuning. Both sides
lie far beyond the +/-2.5% that was simulated, and the range is an extrapolation of a linear
correction model. What the transistors show directly is lock at +/-2.5% with the spur at least
28.5 dB below the carrier at every corner.

The share is 0.499 to 0.501, and cell 0 takes 1.01 to 1.03 times the correction, so the spur at
+/-32 MHz hardly follows the detuning (DR-1). It is set by the half-period asymmetry (29 to 31 dB
at ss_cold and ff_cold, near 40 dB elsewhere). The modelled spread at the calibration residual is
the transistor spread's trend, not a row.

## What the model leaves out

- Agreement is checked on the runs that the model is fitted to: at tt the model's spurs at
  +/-2.5% come from parameters taken from those same two runs and the zero-detuning one. The row
  tests the linear correction model, not an independent prediction. The detuning runs of `make
  spur-detune` are one (below).
- The range beyond +/-2.5% was not simulated and no edge of lock was searched on transistors,
  because every run locked.
- Mismatch, noise and the injection shift (taken at its 0.3% bound) are not in it. The calibration
  residual counts half an LSB and one half-cycle, not the search's landing on the curve.
- The restart offset is measured with the dac already running under PRE for at least 110 ns, which
  is shorter than in the wake-up, where the bias has run through the whole search.

## An independent check against the transistors

The detuning runs of `make spur-detune` (notes/long-runs.md: the whole IP at code 26 locked at
-4 to +4% in 1% steps, a deck of its own) were not used to fit the model. The model of the tt
run above, evaluated at the same detunings (`model.spurs` on the ring pattern rebuilt from that
run's folder), gives:

| detuning | +/-32 MHz, transistors / model (dB) | +/-64 MHz, transistors / model (dB) |
|---|---|---|
| -4% | 38.96 / 39.06 | 14.94 / 14.94 |
| -3% | 39.38 / 39.27 | 17.82 / 17.76 |
| -2% | 39.70 / 39.50 | 21.65 / 21.54 |
| -1% | 39.55 / 39.73 | 27.65 / 27.43 |
| 0 | 39.94 / 39.99 | 35.91 / 35.97 |
| +1% | 39.38 / 39.80 | 27.39 / 27.79 |
| +2% | 39.02 / 39.38 | 21.86 / 22.11 |
| +3% | 38.93 / 39.00 | 18.24 / 18.45 |
| +4% | 38.31 / 38.65 | 15.49 / 15.71 |

The model stays within 0.42 dB of the transistors at +/-32 MHz and 0.40 dB at +/-64 MHz over
+/-4%, twice the span it was fitted on. The range beyond +/-4% is still an extrapolation.

## The search joined

`model.search_code` runs the logic's own search (`raplock/search.py`, the same SAR and neighbour
window on half-cycle counts that the Verilator bench checks the RTL against) on the fitted trim
curve. The bench locks at the code that search chooses (the nearest code when it fails CAL_OK)
and prints `search_code` and `search_cal_ok`. tests/test_model.py checks that the search lands on
the nearest code of a linear curve and that the model's wake-up cycles are the search's READY
cycle plus up to one cycle of EN's phase against REF.
