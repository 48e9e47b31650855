# model: three failures of the first runs

## Trim holds too short for code 0

Seen: the first `signoff sim signoff/raplock.toml model --corner tt` stopped with "6 ring periods
in 348.0 .. 410.0 ns: the ring does not run", and at ff_cold with 2 periods in 448 .. 510 ns.
Each code was held 96 to 100 ns and measured over its last 62 ns. At ff_cold code 0 runs a ring
period of 44.8 ns, so only the phases whose rising edge fell in the first 17 ns of the window gave
a whole period.

Fix: each code's periods are taken from 35 ns after its step (125 ns after PD's fall for the first
code), and the slow codes are held longer (16 for 110 ns, 0 for 120 ns, the others 90 ns). The
trim deck still simulates 710 ns. Rerun at all five corners with the fix (notes/model.md).

## Edge train from the cells' crossings overstated the spread

Seen: the first model placed CLK's edges at the ring cells' crossings (P_i - N_i through zero).
At tt it gave a spread of 7.1% at zero detuning against 2.74% measured on CLK in the same run, and
at ss_cold its spur at -2.5% was 33.2 dB against 29.5 dB on CLK (spur_error_db 3.70, over the
3 dB row). The crossings place cell 1 about 170 ps early and cell 0 as much late, while CLK's
edges, which come from the combiner's P and N sides, do not show it.

Fix: the model's free-running pattern is taken from CLK's own fourteen intervals a reference
period (`clock_pattern`, edge 0 the CLK rise 1.08 ns after P0's rising crossing at tt). Cell 0's
two corrections, and so its share, still come from the crossings. On the same records the spur
error fell to 0.13 dB at tt and 0.21 dB at ss_cold, and the modelled spread agrees with CLK's to
0.1 point at every detuning run.

## The quarter-injection fault is not caught

The planned fault weakened the injection pair to a quarter (pull-ups XJP and XJN at w=0.5 instead
of 2, pull-downs XIP and XIN at l=2 instead of 0.5, since they are already at the minimum width).
Two findings, both at tt:

- In every signoff run the ring is the extraction of `layout/core.py`, so a patch of
  `cells/raplock_ring.spice` changes nothing that the model bench simulates. The fault needs the
  layout to follow (the injection devices are drawn from one table for all seven cells), which was
  not done here.
- Run on the schematic instead (`signoff sim signoff/raplock.toml model --corner tt --schematic`
  on a scratch copy with the patch applied), it did not fail: detune_pct 15.9%, spur_error_db 0.64.
  The schematic ring carries no phase-wire load and runs at 303 MHz at code 0, so that run is not
  the IP's operating point either (code_error_pct is now printed for this reason).

The injection is strong enough that P0's edge follows REF's falling edge (the locked phase moves by
0.5 degrees over +/-2.5%), and the detuning range is set by cell 0's own delay, which a quarter of
the injection strength does not change. The fault and its row `detune_range_tt` were withdrawn. A
fault that moves the model needs either a drawn change or a slip in the dac or std, which the
model bench simulates from their schematics.
