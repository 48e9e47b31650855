# wake: one wake-up took about 35 minutes at tt, not 5

Seen: benches/wake.sp run as a plain ngspice deck (a copy shortened to 40 reference periods,
1.25 us) at tt: 6 min 60 s of CPU for 1.25 us, 127,327 time points; the whole 208-period run
would take about 35 minutes against the architecture's aim of 5 (DR-13). The first window ran
as it should: CNT at 223.1 MHz at code 32, 0.42 mA from VDD.

Cause, first part: the dac drew its base and reference from 92 + 124 separate units: 279 unit
cells, 558 long-channel MOSFETs, more devices than the rest of the IP. Fix taken: the reference
and the base are one device each of the same total width (their mismatch is a common gain or
offset, which the search trims away); the 63 binary units stay one by one. The 1.25 us figure
above is with that fix. (Sharing one switch among each bit's units was tried later on a
16-period copy: no gain in run time, not taken.)

Cause, second part: `.tran 10p` made 10 ps ngspice's largest time step (TMAX defaults to the
print step), the fixed step that DR-13 rules out. With `.tran 0.1n` the whole run took 17.8
minutes (193,934 points); with `.tran 1n` the time points are set by the edges.

Cause, third part: ngspice cuts the truncation tolerance trtol from 7 to 1 whenever an XSPICE
device is in the circuit ("Reducing trtol to 1 for xspice 'A' devices" in the log). A 20-period
copy of the deck had 27 time points per ns in the search with the logic in the loop, 27 with
only one adc_bridge left in, and 14 with the logic replaced by fixed sources; the analog-only
startup bench has 11. The truncation tolerance, not the logic, set the step.

Fix: `.options xtrtol=7` (ngspice's own option for this: trtol back at its analog default) and
`.tran 1n`. The logic still samples CNT and REF at the analog time points; its events land on the
next time point after a crossing, tens of ps, which moves no count and no figure that comes from
the analog waveforms.

Figures of the three full runs at tt (plain ngspice, same deck otherwise; raplock/post.py):

| run | run time | trim code | free_run_error_pct | subperiod_spread_pct | spur_dbc | spur64_dbc |
|---|---|---|---|---|---|---|
| .tran 0.1n, trtol 1 | 17.8 min | 40 | 0.546 | 11.82 | 45.53 | 22.31 |
| .tran 1n, trtol 1, KLU | 16.6 min | 40 | 0.538 | 11.79 | 45.48 | 22.35 |
| .tran 1n, xtrtol 7, KLU | 9.3 min | 39 | 0.149 | 8.82 | 44.45 | 26.57 |

(run times on a machine with six ngspice runs at once on 8 cores). Also tried: reltol 1e-3
instead of the architecture's 1e-4, 10.2 min, but the search landed on code 39 instead of 40 and
the free-running error moved from 0.55% to 0.18%: the ring's frequency moved by about 0.4% with
the tolerance, too much against a 2% row, so reltol stays at 1e-4.

The last run landed one code lower than the first two. That is the search, not the simulator:
code 40 read 224.67 MHz in the third window of the first run (after a step down from 48) and
225.22 MHz in the neighbour window (after 41), and 224.50 MHz in the last run's third window;
the counts are quantised to half-cycles (0.45%), and a window that follows a large code step
still carries the dac's settling (notes/dac-settling.md, DR-17). The same code reads within
about 0.1% in the two runs.

## CI time (open)

The CI run of 4c1cb80 took 2041 s on 8 cores, over the 30-minute aim (row ci_time in
signoff/pending). Its spec phase took 1985 s: the fifteen wake runs 710 to 910 s each (two rounds
on 8 cores, to 1649 s), then codestep's five runs (246 to 319 s) started only at 1649 s; the drawn
blocks' configurations, which took about 190 s after the long run before, now run beside it
(Makefile). The spec phase's work is about 14,800 core-seconds (247 core-minutes), so even packed
perfectly on 8 cores it needs about 1850 s: the wake run itself must become shorter (time points,
or the tail), which was not tried in this issue.
