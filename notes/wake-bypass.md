# wake: bypass=1 moves the free-running error beyond its noise (not taken)

ngspice's `.options bypass=1` skips the devices whose terminal voltages did not change, most of
them the dac's units. The whole wake at tt was run twice, at the same time, on a machine with
about eight ngspice runs on 8 cores: benches/wake.sp as committed (a) and a scratch copy of the
tree whose only change was `bypass=1` on the deck's `.options` line (b). Commands were
`signoff sim signoff/raplock.toml wake --corner tt --out build/sim_wake_a` and the same in the
copy with `--out build/sim_wake_b`. Schematic std, dac and buf, extracted ring and comb. Times are
from the run folder (run.log.cmd written to wake.dat written), with ngspice at 100% of a core.

| figure | a: as committed | b: bypass=1 | b - a | run-to-run noise (tool notes) |
|---|---|---|---|---|
| ngspice run time | 988 s | 610 s | -38% | |
| time points | 88,319 | 88,412 | | |
| trim_code | 26 | 26 | 0 | |
| free_run_mhz | 223.71 | 223.77 | +0.027% | |
| free_run_error_pct | 0.1318 | 0.1017 | -0.030 | about 0.01 |
| subperiod_spread_pct | 2.4676 | 2.4693 | +0.002 | about 0.03 |
| spur_dbc | 40.687 | 40.544 | -0.14 | about 0.5 |
| spur64_dbc | 35.646 | 35.647 | 0.00 | |
| locked_current_ma | 0.65402 | 0.65411 | +0.0001 | |
| period_error_pct | 0.000141 | 0.000152 | | |
| ready_us | 5.2682 | 5.2682 | 0 | |
| lock_settle_ref | 0.5181 | 0.5182 | | |
| sleep_current_ua | 0.0275 | 0.0316 | +15% | |

Run a repeats the CI run of 4c1cb80 at tt exactly (free-running error 0.1318%, spread 2.468%,
spur 40.69 dB), so this deck without bypass gives the same figures from run to run.

Cause (likely, not isolated): bypass reuses a device's last currents while its voltages stay
within the tolerances, and the dac's units and the starve devices move least, so the current that
sets the ring's frequency can be slightly off. The frequency at the chosen code moved by 0.027%
(0.016% on the 1.2 us copy of the tool notes), and the free-running error by three times its
noise.

Decision: bypass=1 is not taken into benches/wake.sp. The same code is chosen and the locked
figures agree, but the free-running error does not stay within its noise. Not tried on codestep
and startup, whose frequency figures (span, DNL, injection shift) need the same accuracy.

## The noise measured, and bypass again (same decision)

The noise of one wake figure was then measured rather than taken from the tool notes: the
committed deck was run twice more with a change that leaves the circuit alone, once with `.tran
0.5n` in place of `.tran 1n` (a smaller cap on the time step) and once with EN rising 0.3 ns later
(another phase of REF at EN). bypass=1 was run with the same two changes. Each run was `signoff sim
signoff/raplock.toml wake --corner tt --out build/sim_wake_X` in a scratch clone of the commit
after the lock bench's merge (extracted ring and comb, schematic std, dac and buf), four of them at
once with about four other ngspice runs on 8 cores, so they ran faster than a and b above.

| figure | a | 0.5n | EN +0.3 ns | b: bypass | bypass, 0.5n | bypass, EN +0.3 ns |
|---|---|---|---|---|---|---|
| ngspice run time | 988 s | 652 s | 640 s | 610 s | 570 s | 572 s |
| trim_code | 26 | 26 | 26 | 26 | 26 | 26 |
| free_run_error_pct | 0.1318 | 0.1161 | 0.1205 | 0.1017 | 0.1204 | 0.1228 |
| free_run_mhz | 223.71 | 223.74 | 223.73 | 223.77 | 223.73 | 223.72 |
| subperiod_spread_pct | 2.4676 | 2.4404 | 2.4511 | 2.4693 | 2.4477 | 2.4647 |
| spur_dbc | 40.687 | 40.426 | 40.396 | 40.544 | 40.244 | 40.215 |
| locked_current_ma | 0.65402 | 0.65404 | 0.65405 | 0.65411 | 0.65414 | 0.65413 |
| sleep_current_ua | 0.0275 | 0.0358 | 0.0358 | 0.0316 | 0.0423 | 0.0402 |
| ready_us | 5.2682 | 5.2682 | 5.2682 | 5.2682 | 5.2682 | 5.2682 |

Without bypass the free-running error ranges over 0.116 to 0.132% with no change to the circuit,
so its noise is about 0.016 points, not 0.01; the three bypass runs (0.102 to 0.123%) overlap that
range, and so do the spread, the spur and the sleep current. The locked supply current does not:
bypass raises it by 0.0001 mA (0.015%) in all three runs, against a range of 0.00003 mA without.
The saving is also smaller than the first pair showed: at the same load, 640 and 652 s against 570
and 572 s, about 11%, because most of a's 988 s came from a busier machine. bypass=1 therefore
stays out of the wake deck: one figure moves beyond its noise and the gain is about 6
core-minutes over five corners.
