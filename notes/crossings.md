# Crossing corners

The lock's five corners tie slow transistors to low supply and fast ones to high supply, and tie
high passives to cold and low passives to hot. Each block's shortest bench was run once, outside CI,
at four corners that cross those ties. The last two are the lock's ss_cold and ff_hot with their
passives flipped, so each of the four is a combination that no lock corner holds.

| corner | process | VDD | temperature | res and cap | crossing |
|---|---|---|---|---|---|
| xff_lowv | ff | 1.62 V | 85 C | low | fast ring at low supply |
| xss_highv | ss | 1.98 V | -40 C | high | slow ring at high supply |
| xss_rlow | ss | 1.62 V | -40 C | low | slow transistors at the lowest headroom against low passives (the combiner's reference current highest, the buffer's clear shortest) |
| xff_rhigh | ff | 1.98 V | 85 C | high | fast, leaky transistors against high passives (the combiner's current lowest, the buffer's clear longest against the leakage on x) |

## Runs

The configuration was a scratch one under build/ (kind models, kit sky130, the [library] and
[[cell]] keys of signoff/raplock.toml, so the ring and combiner are extracted and the other blocks
are schematics), with these corners and the benches below. Every run was one command of this form,
at most two at a time:

    signoff sim build/cross/crossings.toml BENCH --corner CORNER --out build/sim_x_BENCH_CORNER

The std deck is benches/blocks/std.sp after its change to the ring as its load (notes/std-design.md),
and the dac deck is benches/blocks/dac_start.sp with one name per figure. Both were run at their
state in this branch. The buffer's and the dac's cells carry their new 2 fF estimates
(notes/wire-loads-undrawn.md).

## Results

| block, bench | figure (row, limit) | xff_lowv | xss_highv | xss_rlow | xff_rhigh | lock corners, for reference |
|---|---|---|---|---|---|---|
| ring, ring_alone | f_mhz (ring_f_code32, 25.6 to 43.2 MHz) | 36.51 | 30.19 | 30.20 | 30.08 | 33.07 tt, 29.89 ss_cold, 30.71 ff_hot (notes/layout-ring-pushpull.md) |
| comb, comb_alone | out_toggles (comb_toggles, exactly 28) | 28 | 28 | 28 | 28 | 28 at tt, ss_cold, ff_hot |
| comb, comb_alone | out_swing_mv (no row) | 505.7 | 722.8 | 482.4 | 719.5 | 624.3 tt, 484.9 ss_cold, 734.4 ff_hot (notes/layout-comb-output-load.md) |
| buf, gateoff | oeq_fall_ns (gate_close, at most 40 ns) | 21.46 | 28.17 | 24.07 | 29.69 | 24.98 tt, 30.91 ss_cold |
| buf, gateoff | min_clk_high_pct (gate_no_runt, at least 45 %) | 52.15 | 50.68 | 48.26 | 53.53 | 51.47 tt, 48.15 ss_cold |
| buf, bufstart | start_ns (buf_start, at most 100 ns) | 12.56 | 17.11 | 17.48 | 21.48 | 17.08 tt, 22.01 ss_cold |
| buf, bufstart | pdfall_buf_current_ua (no row) | 51.95 | 56.45 | 45.27 | 68.56 | 55.00 tt, 42.59 ss_cold |
| dac, dac_start | nb_1mv_ns_c32 (no row) | 62.55 | 53.95 | 58.05 | 60.35 | 58.55 tt |
| dac, dac_start | i_01pct_ns, worst of codes 0, 32, 63 (no row) | 98.45 | 84.75 | 92.05 | 94.35 | 92.35 tt |
| dac, dac_start | istarve_p_ua at codes 0 / 32 / 63 (no row) | 20.56 / 26.75 / 32.73 | 24.97 / 30.07 / 35.01 | 22.05 / 26.57 / 30.94 | 22.16 / 28.79 / 35.20 | 22.37 / 28.06 / 33.56 tt |
| dac, dac_start | sleep_dac_ua (no row) | 0.034 | 0.013 | 0.014 | 0.036 | 0.016 tt |
| std, std | skew_ps (architecture's 10 ps budget) | 3.0 | **14.0** | **42.1** | 4.4 | 7.9 tt, **42.1** ss_cold, 4.4 ff_hot |
| std, std | inj_asym_ps (no row) | 40.1 | 11.8 | 26.5 | 33.6 | 17.5 tt, 26.4 ss_cold, 33.2 ff_hot |

The lock-corner references for gateoff, bufstart, dac_start and std are runs of this branch
(`signoff sim signoff/raplock.toml` for gateoff and bufstart, the scratch configuration for the
others). Those for the ring and combiner are the earlier runs named in the table.

Every row holds at every crossing. The ring's code-32 frequency is highest at xff_lowv, as a ring
starved by a fixed current runs near I/(C VDD). It is 15 % under the row's top, but the trim span
itself (codestep) was not run there. The combiner's swing follows the resistor corner (482 to
723 mV), because the ratio Rl/Rref holds only to first order. Its lowest value, at xss_rlow, is
that of ss_cold. The clock-free clear stays between the normal close (at most 7.3 ns) and the
40 ns row.

## What misses

Only the std misses. Its INJP/INJN skew into the real load is 14.0 ps at xss_highv and 42.1 ps at
xss_rlow, and also 42.1 ps at the lock's ss_cold (res and cap do not act on the std). INJN is late
at both edges at slow, cold corners, most at INJN's rise (notes/std-design.md). Resizing alone did
not close it, so the cell's sizes are unchanged. The case is kept as the row std_skew in
signoff/raplock_crossings.toml at xss_highv and xss_rlow, and it must be listed as pending
(raplock_crossings:spec:std_skew). Both runs of that configuration were made the same way:

    signoff sim signoff/raplock_crossings.toml std --corner xss_highv --out build/sim_c_std_xss_highv
    signoff sim signoff/raplock_crossings.toml std --corner xss_rlow --out build/sim_c_std_xss_rlow

They print skew_ps = 14 and 42.1, the row missed at both.

The std has since been redesigned as two chains of identical NORs (notes/std-design.md). The same
two commands then print skew_ps = 4.4 at xss_highv and 6.7 at xss_rlow, and the row is met at both.

## Not run

The wake, codestep, startup and pd benches were not run at these corners, so the locked figures
(spread, spur, trim span, start-up, power-down) are unknown there. ring_alone measures code 32
only. No mismatch samples were run.

## Run time

One core each, two runs at a time on the shared machine.

| bench | xff_lowv | xss_highv | xss_rlow | xff_rhigh |
|---|---|---|---|---|
| ring_alone | 222 s | 228 s | 340 s | 314 s |
| comb_alone | 6 s | 8 s | 7 s | 6 s |
| gateoff | 13 s | 18 s | 15 s | 15 s |
| bufstart | 17 s | 18 s | 19 s | 21 s |
| dac_start | 75 s | 71 s | 61 s | 83 s |
| std | 85 s | 99 s | 81 s | 107 s |
| std (raplock_crossings.toml) | | 81 s | 75 s | |
