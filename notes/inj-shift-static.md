# injection shift: a static REF gave a DC pull; codestep now measures the shift

The shift when injection turns on (DR-10, DR-21) is measured in `codestep`. After the TRIM steps
the bench holds code 63 for 200 ns with INJ_EN low, then raises INJ_EN (0.2 ns edge through
200 ohm) and holds the code 180 ns more, with INJP and INJN tied low through their 200 ohm the
whole time. Every injection device is then off and only the INJ_EN switches change state.
CNT's frequency is taken over the last 130 ns of each hold (whole ring periods), and
`inj_shift_pct` = (f_high - f_low)/f_low in %, signed. The row `inj_shift` holds it within
+/-0.3% at every corner. The post also prints `inj_settle_ns`, the time from INJ_EN rising until
every ring period stays within 0.1% of its final value, and fails the figure if that never comes.

Figures (new codestep, one `signoff sim signoff/raplock.toml codestep --corner C --out
build/sim_codestep_C` each; schematic dac and buf, extracted ring and comb):

| corner | f_low (MHz) | f_high (MHz) | inj_shift_pct | inj_settle_ns |
|---|---|---|---|---|
| tt | 274.65 | 274.65 | -0.0003 | 6.0 |
| ss_cold | 240.33 | 240.32 | -0.0021 | 3.9 |
| ff_hot | 262.85 | 262.81 | -0.0142 | 5.8 |
| ff_cold | 267.40 | 267.43 | +0.0117 | 4.9 |
| ss_hot | 262.20 | 262.21 | +0.0065 | 5.7 |

The shift is at most 0.014% at the five corners, against 0.3%, and within the bench's
resolution. Within a settled hold, the means of the ring period over 25 ns scatter by about 0.01%
in these records, so a shift below about 0.015% cannot be told from zero. That is expected from
the cell. The injecting devices sit on the ring nodes with their switches below them, so with
INJP and INJN low a switch only grounds the inner node behind an off device. The ring's periods
are back within 0.1% of their final value at most 6 ns after INJ_EN rises.

Code 63 is held because the code steps end there. Near the calibrated code the shift is the
same: a scratch copy of the deck that steps 0 to 26 in place of 0 to 63 (tt, run from a scratch
tree with `--out build/sim_codestep_code26_tt`, the figure computed with the post's own functions)
gave 223.71 MHz with INJ_EN low and 223.73 MHz with it high, +0.012%.

## The earlier bench (dropped)

`injshift` (the whole top through raplock_std, code 32, REF held static through its 500 ohm)
printed 223.77 MHz with INJ_EN low, 162.00 MHz (-27.6%) with INJ_EN high and REF low, and a
stopped ring with REF high (schematic, tt, one `signoff sim ... injshift --corner tt`).

Cause: raplock_std gives INJP in phase with REF and INJN its complement, so with REF static one
injection device on cell 0 is fully on for the whole period and pulls P0 or N0. That is a DC pull,
not the shift, which needs both injection gates low with INJ_EN high, a state raplock_std never
gives.

Fix: the bench and its post are removed. codestep drives the ring's INJP and INJN directly (dac,
ring, comb and buf, without the std), as above.
