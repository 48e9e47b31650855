# benches: run time at each corner, and codestep and startup shortened

## Run times

Each figure is one `signoff sim signoff/raplock.toml BENCH --corner C --out build/sim_BENCH_C`
(schematic std, dac and buf, extracted ring and comb). The time is the user CPU time of that
command (`/usr/bin/time`), which was within 1% of its wall time, so ngspice had a whole core. The
wake at tt, the wake with bypass=1 and the old codestep at tt were timed from their run folders
(run.log.cmd written to the waveform written). Every run shared the 8 cores with other work,
between five and nine ngspice runs at once (load average about 7), so a run alone is faster. The
same deck varied by half between runs at different loads (the new startup took 183 s at tt and
118 to 158 s at the other corners).

| bench | simulated | tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|---|---|
| wake | 6.6 us | 988 s | 682 s | 695 s | 781 s | 633 s |
| pd | 2 us | 22 s | 19 s | 20 s | 20 s | 29 s |
| startup (new) | 1.05 us | 183 s | 120 s | 157 s | 158 s | 118 s |
| gateoff | three runs | 14 s | 17 s | 16 s | 15 s | 14 s |
| bufstart | two runs | 18 s | 17 s | 19 s | 20 s | 16 s |
| codestep (new) | 1.1 us | 187 s | 179 s | 196 s | 206 s | 172 s |
| startup (old) | 2.1 us | 287 s | | | 390 s | |
| codestep (old) | 1.8 us | 339 s | | | 364 s | |

The CI run of 7b8efff gave 800 to 1110 s for each of its fifteen wake runs. The wake runs above
print the figures of the CI run of 4c1cb80 at every corner (ss_cold: code 45, spread 12.018%).
With `--corner` a row is judged at the corner given in place of its own, so the wake at ff_hot
reports supply_current as missed (0.798 mA, a row at tt only), and pd at ss_cold and ff_cold
reports powerdown_current as not measured (0.00033 and 0.0017 uA, taken for a missing unit
prefix; the row runs at ff_hot only). At the five corners the
new codestep and startup cost 15.7 and 12.3 core-minutes (the sums of the rows above), against 15
and 12 in the CI budget and about 25 each in the CI run of 7b8efff.

`minutes` in signoff/raplock.toml: wake 60 (18.5 minutes at most in CI, three times that on a
loaded two-core machine, which the former 40 did not cover). Startup and codestep stay under 5
minutes at every corner, but three times 206 s passes signoff's default 10-minute time-out, so
both keep `minutes = 15` (30 before).

## codestep and startup shortened

codestep holds code 31 for 300 ns from PD falling, each later code for 200 ns and code 63 with
INJ_EN high for 180 ns (1.1 us, 1.8 us before, plus the injection hold). In the old records the
ring period at code 31 is within 0.01% of its final value 120 ns after PD falls (tt), and every
step is within about 0.01% by 40 ns. A 200 ns hold keeps the 130 ns tail that gives the final value
after the worst settling of about 33 ns, and can still measure a settling of about 70 ns, so a
hold that settles just past the 62.5 ns row still prints its figure. VBP and VBN are no longer
saved. INJ_EN is saved, and PRE, OE and INJ_EN now reach the blocks through 200 ohm.

startup runs codes 0 and 63 for 420 and 380 ns and the all-equal start for 250 ns (1.05 us, 2.1 us
before), with PD falling at 20 ns instead of 50 ns, and the logic inputs through 200 ohm. The old
records at tt and ff_cold, cut to these lengths, give the same start_ns to 0.001 ns. Code 0 needs
the most: cut 100 ns shorter it has no settled fundamental mode after the start.

Old against new, the same command in a scratch tree at the parent commit (old) and in this
tree (new):

| figure | tt old | tt new | ff_cold old | ff_cold new |
|---|---|---|---|---|
| settle_ns | 27.09 | 27.60 | 25.85 | 21.71 |
| span_low_lsb | 27.241 | 27.240 | 38.412 | 38.414 |
| span_high_lsb | 35.759 | 35.760 | 24.588 | 24.586 |
| dnl_carry_lsb | -0.0126 | -0.0108 | +0.0070 | -0.0074 |
| f31 / f32 (MHz) | 230.81 / 232.20 | 230.80 / 232.20 | 212.37 / 214.15 | 212.37 / 214.12 |
| f0 / f63 (MHz) | 185.42 / 274.65 | 185.42 / 274.65 | 156.20 / 267.40 | 156.19 / 267.40 |
| cnt_duty0_pct / cnt_duty63_pct | 50.65 / 51.14 | 50.65 / 51.18 | 50.52 / 50.88 | 50.53 / 50.90 |
| start_code0_ns | 111.38 | 111.41 | 117.31 | 117.33 |
| start_code63_ns | 92.21 | 92.24 | 89.49 | 89.52 |
| start_equal_ns | 25.89 | 25.89 | 32.83 | 32.83 |

The settling is read at the start of a ring period, and the seven phases start 3.6 to 6.4 ns
apart, so it moves by up to one such step (ff_cold: 32 to 0 from 25.85 to 21.26 ns at a 6.4 ns
spacing). The DNL at the carry moved by 0.014 LSB at ff_cold, because f32 is now read 200 ns after
its step and not 400 ns: at ff_cold the old record still drifts by about 0.008% between the two,
about 0.02 LSB at most. That is 6% of the 0.25 LSB row. Against the CI run of 4c1cb80 (old decks)
the new runs at the other corners give code_settle 25.06 (23.64), 32.82 (29.37) and 31.24 (31.30)
ns at ss_cold, ff_hot and ss_hot, the spans within 0.02 LSB, trim_dnl_carry 0.0200 (0.0148),
0.0084 (0.0082) and 0.0022 (0.0019), and ring_startup 115.27 (115.2), 118.87 (118.8) and 113.42
(113.4) ns.

## KLU on the short transistor benches

codestep, startup, pd and the std deck (benches/blocks/std.sp) ran with ngspice's default sparse
solver; wake and lock already used KLU. Each was run twice at the same time, the committed deck
(a scratch tree at 75e06d3) and the same deck with `klu` added to its `.options` line, as
`signoff sim CONFIG BENCH --corner C --out build/sim_klu_BENCH` (user CPU time of the command,
sixteen runs at once on the 8 cores at first, then six):

| bench | corner | sparse | KLU | figures |
|---|---|---|---|---|
| codestep | tt | 180 s | 138 s | f0, f31, f32, f63 within 0.03 MHz; settle 28.52 / 28.51 ns; dnl_carry -0.020 / -0.007 LSB; inj_shift -0.006 / +0.007% |
| startup | tt | 135 s | 106 s | start_ns 111.49 / 111.50 |
| std (raplock_crossings) | xss_highv | 88 s | 70 s | every printed figure the same |
| pd | ff_hot | 37 s | 29 s | off_current_ua 0.8054 / 0.8053 |
| ring_alone (raplock_ring) | tt | 101 s | 102 s | the same |
| gateoff | tt | 16 s | 16 s | min_clk_high_pct 51.47 / 51.47 |
| bufstart | tt | 20 s | 20 s | the same |

The moves of dnl_carry and inj_shift are within the run-to-run noise recorded above (0.014 LSB
and about 0.013 points between runs of one deck). KLU is taken on codestep, startup, pd and the
std deck, about a fifth off each; ring_alone, gateoff and bufstart gained nothing and keep the
default solver.

## The CI run of 95a9ae9

`.ci/run` on a clean clone of 95a9ae9 with an empty HOME: 1850 s on 8 cores, 181.5 core-minutes.
Three other jobs (worktrees of the model, logic and flow work) built their logic models and began
their own runs on the same machine while it ran, so every run took longer than in the run of
4ceaa24: the wake deck is unchanged and printed the same figures to every digit, yet took 893 to
1093 s against 702 to 840 s. Run times in seconds (run folder written to last file written):

| bench | tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|---|
| wake | 993 | 953 | 954 | 1093 | 893 |
| codestep (KLU) | 171 | 167 | 180 | 187 | 113 |
| startup (KLU) | 109 | 92 | 121 | 141 | 88 |
| pd (KLU) | | | 17 | | |
| gateoff | 13 | 12 | 12 | 13 | 11 |
| bufstart | 16 | 15 | 19 | 19 | 16 |

lock, ten samples at tt: 328 to 438 s (3.16 us for eight samples, 2.85 us for two). std at the
crossings: 77 s (xss_highv) and 156 s (xss_rlow). ring_alone: 235, 108 and 248 s (tt, ss_cold,
ff_hot); comb_alone 11 to 17 s.

The CI cost before the model therefore still stands unmeasured on an unloaded machine; the paired
runs above give about 6 core-minutes for KLU and about 4 for the shorter lock search against the
158.8 of the run of 4ceaa24.

## The CI run of 022e794 (model, logic and flow in)

`.ci/run` on a clean clone of 022e794 with an empty HOME, with nothing else running on the
machine: 2351 s on 8 cores, 218.2 core-minutes, over the budget's 200 core-minutes and 30
minutes. Run folder times (seconds; sums over corners or samples):

| bench | runs | seconds | each |
|---|---|---|---|
| wake | 5 | 5196 | 928 to 1235 |
| lock | 10 samples | 3516 | |
| model | 5 | 1588 | |
| codestep | 5 | 641 | |
| ring_alone (raplock_ring) | 3 | 583 | |
| fault std_injn_pullup_min (model at tt, with its re-extraction) | 1 | 255 | |
| startup | 5 | 490 | |
| std (raplock_crossings) | 2 | 300 | |
| flow (two threads) | 1 | 286 | |
| other benches and faults | | 327 | |

The wake deck alone at tt took 663 s of one core (`signoff sim ... wake --corner tt`, the counter
work); in CI, with six to nine simulations at once, each wake took 928 to 1235 s. The same deck
took 702 to 840 s in the CI run of 4ceaa24. So the CPU time of a run grows by a third to a half
when the machine is full, and the core-minutes that `.ci/run` prints depend on how many runs
share it. Without the model, logic, flow and their two faults (about 39 core-minutes) this run
would have cost about 179 core-minutes against the 150 planned. Not yet tried: fewer runs at
once in `make signoff`, and shorter wake and lock decks.

A second `.ci/run` on a clean clone of c24eecd (docs, notes and pending changed since 022e794),
again with nothing else running: 2123 s and 194.2 core-minutes, the five wakes 753 to 915 s.
The same work cost a tenth less than in the run before it.

## The CI run of c0e9f88 (the dac's units merged)

`.ci/run` on a clean clone of c0e9f88 with an empty HOME, with nothing else running on the
machine: 1429 s on 8 cores, 125.9 core-minutes, within the 150 core-minutes (the whole run, the
model included) and the 30 minutes on 8 cores. The change against c24eecd is the dac's units as
one instance a bit (notes/dac-units-merged.md): 189 device instances fewer in every bench with
the dac. Run folder times (seconds, run folder's deck written to its log last written; for the
command benches, first file to last file of the folder):

| bench | tt | ss_cold | ff_hot | ff_cold | ss_hot | sum | CI budget |
|---|---|---|---|---|---|---|---|
| wake | 513 | 488 | 532 | 577 | 476 | 2586 s (43.1 min) | 60 min |
| lock (10 samples at tt) | 200 to 248 | | | | | 2237 s (37.3 min) | 45 min |
| codestep | 83 | 74 | 78 | 80 | 76 | 391 s (6.5 min) | 15 min |
| startup | 63 | 61 | 60 | 68 | 52 | 304 s (5.1 min) | 12 min |
| pd, gateoff, bufstart | 10 + 13 | 9 + 12 | 8 + 10 + 13 | 12 + 15 | 8 + 13 | 123 s (2.1 min) | 5 min |
| model (command bench) | 201 | 191 | 188 | 191 | 171 | 942 s (15.7 min) | 25 min |
| ring_alone, comb_alone | 118 + 11 | 67 + 20 | 109 + 6 | | | 331 s (5.5 min) | 8 min |
| std at the crossings | | | | | | 128 s (45 + 83) | |
| logic, flow | | | | | | 28 + 258 s (4.8 min) | 10 min |
| faults | | | | | | 140 + 33 + 32 + 2 s | 2 + 10 min |

The wakes took 476 to 577 s (753 to 1235 s in the runs of 022e794 and c24eecd), the lock samples
200 to 248 s (328 to 438 s). Six simulations ran at once in `make signoff` as before, so part
of the cut is the lighter load on the machine as well as the fewer devices: the wake at tt alone
took 434 s against 644 s (notes/dac-units-merged.md). On a two-core machine the same work would
take about 63 minutes of wall time or more, inside CI's 120. The `ci_time` pending row is removed.

A second `.ci/run` on a clean clone of 95f4390 (the clock window of `raplock/measure.py` moved
off an edge on its end, notes/long-runs.md), again alone on the machine: 1453 s on 8 cores,
126.4 core-minutes, the wakes 442 to 610 s. `python3 -m raplock.results` printed the same table
as for c0e9f88, every figure to its four digits.

## The CI run of 3143fb0 (issue 17: lvt cell, longer combiner switches, shielded ring)

`.ci/run` on a clean clone, 8 cores, empty HOME: 1739 s and 152.4 core-minutes (a one-core
`python3 -m raplock.variance` run shared the machine for its first 7 minutes). Sums of the run
folders' times (deck written to log last written), in core-minutes: wake 53.4 (five runs, 562 to
745 s each), lock 42.9 (ten samples), codestep 7.0, startup 5.7, bufstart 1.4, gateoff 1.1,
pd 0.2. Each is within its row of the architecture's CI budget. The whole run is 2.4
core-minutes over issue 17's bound of 150 (pending row `ci_time`): the wake at tt took 644 s
against 434 s in the CI run of c0e9f88, the shielded ring's extraction adding elements and the
ring running at the same frequency with more capacitance.

## The CI run of 1b8ecf4 (issue 26: documents only), on a slower machine

`.ci/run` on a clean clone beside the project's folder, 8 cores, empty HOME, nothing else
running: green (exit 0), 4845 s and 450.7 core-minutes. `signoff run signoff/raplock.toml` ended
SIGNOFF OPEN with the same miss, and `python3 -m raplock.results` printed the same table as for
3143fb0, every figure to its four digits (the circuit is the same). Sums of the run folders'
times, in core-minutes: wake 156.0 (five runs, 1665 to 2112 s each), lock 143.5, codestep 22.3,
startup 17.5, bufstart 2.5, gateoff 2.0, pd 0.5: about three times each figure of 3143fb0's run.
`signoff sim signoff/raplock.toml codestep` at the five corners, alone on the same machine
before the CI run, took 21.1 core-minutes against 7.0 in 3143fb0's run, with the same figures.
Cause: the machine (AMD EPYC family 23 model 1 under KVM, 2.0 GHz by its BogoMIPS) runs the same
simulations about three times slower per core; nothing in the project changed. On it CI is 2.3
times the 200 core-minutes, wake, lock, codestep and startup are over their rows of the
architecture's CI budget, and a two-core machine of the same speed would need about 225 minutes
against CI's 120 (pending row `ci_time`). The longest single run, wake at ff_cold (35 minutes),
stays inside its 60-minute `minutes`.
