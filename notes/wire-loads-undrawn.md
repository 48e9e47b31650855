# Wire estimates on the undrawn blocks' inner nets

Seen: raplock_buf's stack nets between series devices (ml1gx, ml1fp, ml1fn, ml2gx, ml2fp, ml2fn,
ml3gx, ml3fp, ml3fn, mgcx, mgnx, mrx) carried no estimated wire load, while every other internal
net of the block had its 2 fF. The same check on raplock_dac found the units' drain node X (one in
each of the 63 units) and the NRX and NBX nodes without one. raplock_std had all six.

Fix: 2 fF to VSS on each of those nets (twelve in raplock_buf, 63 + 2 in raplock_dac). The check
lists every net of each subcircuit that is neither a port nor a supply and has no capacitor on it.
It now finds none in raplock_std, raplock_dac (with raplock_dac_unit) and raplock_buf.

Effect on the buffer's benches, `signoff sim signoff/raplock.toml BENCH --corner C --out
build/sim_NAME` (combiner extracted, buffer schematic), before and after the change:

| bench, figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| gateoff, oeq_fall_ns | 24.961 | 24.984 | 30.878 | 30.914 |
| gateoff, oeq_fall_running_ns | 6.7897 | 6.7932 | 7.2753 | 7.2834 |
| gateoff, min_clk_high_pct | 51.465 | 51.473 | 48.057 | 48.147 |
| bufstart, start_ns | 17.081 | 17.081 | 22.007 | 22.008 |
| bufstart, pdfall_buf_current_ua | 54.993 | 55.004 | 42.580 | 42.588 |

Every row still holds with the same margin.

The dac's block deck, `ngspice -b benches/blocks/dac_start.sp` from the repository root (tt, 27 C,
schematic), with the dac cell before the change (a copy of the deck including the old cell) and
after it:

| figure | before | after |
|---|---|---|
| nb_1mv_ns_c32 | 58.65 | 58.55 |
| i_01pct_ns, worst of codes 0, 32, 63 | 92.25 | 92.35 |
| istarve_p_ua_c32 / istarve_n_ua_c32 | 28.0544 / 20.9458 | 28.0544 / 20.9458 |
| sleep_dac_ua | 0.0082 | 0.0163 |

The operating currents are unchanged. The sleep current, averaged 450 to 500 ns after PD rises,
went from 8 to 16 nA. Its cause was not looked into, and it stays far below the IP's 2 uA.

In the IP, `signoff sim signoff/raplock.toml codestep --corner tt --out build/sim_codestep_tt_after`
(extracted ring and combiner) after the change, against the CI run of 4c1cb80 before it (the cells
between the two differ in comments only, apart from these estimates):

| figure | before (CI run) | after |
|---|---|---|
| settle_ns (code_settle, at most 62.5 ns) | 27.09 | 28.00 |
| span_low_lsb | 27.24 | 27.23 |
| span_high_lsb | 35.76 | 35.77 |
| dnl_carry_abs_lsb | 0.01265 | 0.00382 |

The other corners and the wake bench were not rerun.
