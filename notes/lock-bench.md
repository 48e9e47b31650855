# lock: the mismatch bench, trimmed by its own search in one transient

benches/lock.sp runs the whole IP (`raplock`, the ring and combiner from their extraction as in
every signoff run) with the logic's inputs from bench sources. One transient carries the search
and the lock, so the ring starts up once and each mismatch sample keeps its draw. The deck
decides with `meas` and writes its windows (`lock_windows.dat`) beside the waveforms (`lock.dat`).
Every figure is printed by `python3 -m raplock.post lock`.

## Scheme

PD falls at 20 ns with TRIM at code 26, the code that the wake bench chooses at tt. Each search
window is 8 reference periods long, and the first one starts 160 ns after PD falls. A later
window starts 2 reference periods after its code step, as the logic's SETTLE does (code_settle
is 31.3 ns at worst). The deck stops the transient at the end of each window (`stop when time`),
takes CNT's frequency from its first to its last rising edge in the window, picks the next code,
rewrites the six TRIM sources' PWL with a 0.2 ns edge at that time (`alter`) and resumes.

The next code comes from the measured ones. Codes on both sides of 224 MHz give a linear
interpolation between the nearest two. Codes on one side only give the line through that
side's two codes nearest the target, or, with one code measured, a scaling with f taken as
proportional to code + 127 (the tt ring's slope near code 26, 1.46 MHz a code at 223.7 MHz; it was
code + 92, the dac's base units, until the CI run of 4ceaa24 showed most samples taking four
windows, below). The search ends when two measured neighbours bracket 224 MHz, when
code 63 is below it or code 0 above it, or after 8 windows.

The lock then follows the logic's sequence (rtl/raplock_ctrl.sv), each step 0.6 ns after a REF
edge starts:

| REF edge | step |
|---|---|
| k | TRIM to c, PRE and INJ_EN rise |
| k + 1 | PRE falls (the ring released with injection on) |
| k + 17 | OE rises (INJ_WAIT, 16 periods) |
| k + 19 to k + 35 | figures at c |
| k + 35 | TRIM to c + 1, injection kept on |
| k + 51 to k + 67 | figures at c + 1 |

The transient takes 2.85 us with two search windows and 3.16 us with three. Each further
window adds 0.3125 us. The lock alone, from PRE to the end, takes 2.09 us. The figures at c
cannot start one period earlier (k + 18): the clock gate opens on the third ungated edge after
OE, so CLK then has fewer than seven edges before the window, which the sub-period measure needs
(`signoff sim signoff/raplock.toml lock --corner tt --samples 10 --out build/sim_lock10`, every
sample's post script failed with "fewer than mult edges before the window"; reverted).

The post script finds each window's frequency again with `measure.frequency` from the record.
It checks TRIM, INJ_EN and OE against the windows, and it fails when c and c + 1 do not bracket
224 MHz, when code 63 runs below 224 MHz or code 0 above it, or when a locked window is not
locked. Locked means 112 CLK rising edges in 16 periods, with every P0 period within 0.1% of the
reference period. `cell0_delay_pct` is the mean delay from P6/N6's crossing to P0/N0's, against
the mean of the other six cells' delays, in %. A positive value means that cell 0 is slower.

## Figures at tt

Run: `signoff sim signoff/raplock.toml lock --corner tt --samples 0 --out build/sim_lock_tt4`,
with the committed deck (71e66ce), nominal devices, ring and combiner extracted (capacitance
only), and std, dac and buf schematic. The deck of db951ef (`build/sim_lock_tt3`), which predates
the one-sided search change, printed the same figures to every digit. That change is never
reached at tt, where two windows suffice.

| figure | code c (26) | code c + 1 (27) | printed |
|---|---|---|---|
| free-running CNT frequency | 223.717 MHz | 225.078 MHz | f_lo_mhz, f_hi_mhz |
| free-running error | 0.126% | 0.481% | free_run_error_lo_pct, _hi_pct |
| sub-period spread | 2.457% | 4.513% | subperiod_spread_pct = 4.513 |
| period error | 0.00022% | 0.00032% | period_error_pct = 0.00032 |
| spur at +/-32 MHz | 40.37 dB | 40.16 dB | spur_dbc = 40.16 |
| cell 0's delay | +6.00% | +10.73% | cell0_delay_pct = 10.73 |
| locked phase of P0 | 191.06 deg | 191.04 deg | |

Between the two codes cell 0's delay grows by 4.7 points. The ring is detuned by 0.61% more at
c + 1, and 7 x 0.61 = 4.3 points is what cell 0 must absorb if it takes the whole correction.

## Against the wake bench at tt

Run: `signoff sim signoff/raplock.toml wake --corner tt --out build/sim_wake_tt` (same netlists,
nominal devices). The wake chose trim_code 26, which is the lock bench's code_lo. Its spread is
2.468% against 2.457% in the lock bench at code 26, so the two differ by 0.011 points (the check
allows 0.3). Its spur is 40.69 dB against 40.37 dB, and its free-running frequency at code 26 is
223.71 MHz against 223.717 MHz.

The three mismatch samples below match the wake's own samples from the CI run of 4c1cb80
(the project's results table, row subperiod_spread_mismatch). The circuit has not changed since that run. Sample 1
gives 3.521% at code 25 against the wake's 3.556%, sample 2 gives 2.417% at code 29 against
2.415%, and sample 3 gives 9.721% and 9.709% at codes 20 and 21 against 9.71%. The wake's code
was not recorded there, so these pairings are read from the values alone.

## bypass=1

Two runs at tt differed only in `.options bypass=1`. Both used an earlier state of the deck
(first window at 220 ns, 40 ns of settling before each later window). The runs were
`signoff sim ... lock --corner tt --samples 0 --out build/sim_lock_tt` on the deck and on a
scratch copy with bypass, run at the same time. Both failed to write their windows file (see
below), so their windows were rebuilt from each run's log by the deck's own rule. The waveforms
are the deck's own.

| run | codes | f at 26 / 27 (MHz) | spread 26 / 27 (%) | spur 26 / 27 (dB) | cell 0 26 / 27 (%) | ngspice |
|---|---|---|---|---|---|---|
| without bypass | 26, 27 | 223.742 / 225.126 | 2.488 / 4.446 | 40.79 / 40.22 | 5.94 / 10.63 | 633 s |
| bypass=1 | 26, 27 | 223.752 / 225.142 | 2.477 / 4.478 | 40.39 / 39.85 | 6.03 / 10.68 | 486 s |

The codes are the same. The spreads moved by 0.011 and 0.032 points, the spurs by 0.4 dB and the
frequencies by 0.007%. The wake's own repeats moved its spread by 0.03 points and its spur by
0.46 dB (tool notes, run time), so these shifts are within run-to-run noise and the deck keeps
bypass=1. The committed deck's figures at code 26 (2.457% and 40.37 dB, above) are as close to
both runs.

## Mismatch samples at tt

Run: `signoff sim signoff/raplock.toml lock --corner tt --samples 3 --out build/sim_lock_mc2 -j 2`
(fixed seeds 1 to 3). The deck of 29dc5c2 was used, which also saved PRE but is otherwise the
committed one. The spur column gives the worse of the two codes.

| sample | search windows | codes | f at c / c + 1 (MHz) | spread c / c + 1 (%) | spur (dB) | cell 0 c / c + 1 (%) | ngspice |
|---|---|---|---|---|---|---|---|
| 1 | 3 (26, 24, 25) | 24, 25 | 223.265 / 224.679 | 4.040 / 3.521 | 47.99 | 4.02 / 8.64 | 430 s |
| 2 | 3 (26, 28, 29) | 28, 29 | 223.086 / 224.459 | 3.921 / 2.417 | 35.27 | 3.11 / 7.58 | 386 s |
| 3 | 3 (26, 21, 20) | 20, 21 | 223.465 / 224.960 | 9.721 / 9.709 | 21.53 | 5.22 / 10.09 | 365 s |

Sample 3 misses the 8% row at both codes, as it did in the wake (9.71%), so the mismatch row
still fails. That failure belongs to the circuit, not to the bench.

## ss_cold

Run: `signoff sim signoff/raplock.toml lock --corner ss_cold --samples 0 --out
build/sim_lock_sscold2` with the committed deck. The search took 5 windows (26, 36, 44, 45, 46)
and locked at codes 45 and 46. The spreads were 12.01% and 13.42% and the spurs 29.80 and
29.49 dB. Cell 0's delay was +14.1% and +17.1%, the free-running errors 0.043% and 0.342%, and
the period error 0.00032% at worst. The wake's 12.02% at ss_cold (CI run of 4c1cb80) agrees
with code 45. The run took 353 s of ngspice for 3.79 us.

An earlier run (`build/sim_lock_sscold`, deck of db951ef, before the one-sided search change)
took 7 windows (26, 36, 41, 43, 44, 45, 46) and 486 s for 4.41 us. It locked at the same pair
with spreads of 11.98% and 13.43%. In both runs code 45 followed code 44, but code 44 came
from 43 there and from 36 here, and code 45 read 223.85 MHz there against 223.90 MHz here. The
search's history therefore moves a window's frequency by about 0.02%, a twentieth of an LSB
(0.87 MHz here).

## Failures met while building the bench

- Windows file not written ("Vectors window and code have different lengths"). The search's
  own vector `code` was made before the transient, in the constants plot, and ngspice looks a
  name up there after the current plot. `let code = ...` in the new plot therefore overwrote
  the old vector and made none of its own. Fix: the search's vector is named `trial`. A plot
  name in a variable must also be written `{$tplot}.wcode[...]`, because `$tplot.wcode[0` reads
  as one variable name.
- The search crawled at ss_cold, moving one or two codes a window. From one side it scaled
  from the nearest code with f proportional to code + 92, which steps short at ss_cold every
  time. Fix: the line through that side's two nearest codes, which lands on the same pair in
  5 windows (above). The rule is also tested on synthetic rings in tests/test_lock_search.py.

## Run time (open)

| run | simulated | ngspice | load on the 8 cores |
|---|---|---|---|
| tt, nominal, two windows | 2.85 us | 380 s (370 s for db951ef) | about 5 ngspice runs |
| tt, samples 1 to 3, three windows | 3.16 us | 430, 386, 365 s | 4 to 6 |
| ss_cold, five windows | 3.79 us | 353 s | about 4 |
| ss_cold, seven windows (db951ef) | 4.41 us | 486 s | about 6 |
| wake, tt | 6.6 us | 977 s | 7 to 8 |

The architecture plans 2.5 us and 45 core-minutes for the row's ten samples. Most samples need
three windows, or 3.16 us, and these runs cost 115 to 135 s per simulated microsecond (160 s
with seven runs at once). Ten samples then need about 60 to 85 core-minutes. The shortest
possible run has two windows and takes 2.85 us, because the lock sequence alone takes 2.09 us,
so 2.5 us cannot be reached with this sequence.

## The search at the tt ring's slope (CI run of 95a9ae9)

With the one-code step at code + 127, the ten samples of the CI run of 95a9ae9 found the same
pairs as the CI run of 4ceaa24 (code + 92): 31/32, 29/30, 28/29, 31/32, 25/26, 27/28, 17/18,
25/26, 29/30 and 33/34. Eight samples took three windows (four before in seven of them) and two
took two, so seven runs were 3.16 us long instead of 3.48 us. The spreads moved by at most 0.04
points (sample 4: 7.479 to 7.442%), with the lock starting one window earlier. The worst
of the ten is 7.44% against the 8% row.

