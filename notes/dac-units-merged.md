# dac: each bit's units as one instance (a third off every bench with the dac)

Seen: the dac's 63 binary units were 63 subcircuit instances of three devices each, 189 of the
kit's device subcircuits that ngspice evaluates at every time point (the extracted ring has 200,
the combiner 45, the buffer 82). They carry no signal: their gates sit on NB and their switches change only at a
code step. Yet they set the cost of every bench that simulates the dac.

Change: `raplock_dac_unit` takes `n`, and each of its devices carries `m={n} mult={n}`, with
`CX` at 2 fF a unit. `m` makes a device n identical devices in parallel; `mult` is the parameter
in the kit's mismatch terms (`.../sqrt(l*w*mult)` in the nfet_01v8 subcircuit), so one instance
of n units draws the mismatch of n units in parallel (sigma over sqrt(n)). Bit k is now one
instance with n = 2^k. Devices per bit, sizes, currents and capacitance are those of before; the
layout is not affected (the dac is not drawn). `m` given on the unit's instance line instead was
tried first in a scratch deck: ngspice 45 did not pass it down (a 4-unit instance gave a quarter
of the current of four units); on the device lines it gives the current of four separate units.

Runs (schematic std, dac and buf, extracted ring and comb), old = a scratch clone of f3e12cc,
new = this tree, each pair started at the same time with no other simulation on the machine:

| command | old | new |
|---|---|---|
| `signoff sim signoff/raplock.toml codestep --corner tt` | 239 s | 163 s |
| `signoff sim signoff/raplock.toml wake --corner tt --samples 0` | 644 s | 434 s |

| wake at tt | old | new | run-to-run noise (notes/wake-bypass.md) |
|---|---|---|---|
| trim_code | 26 | 26 | |
| ready_us | 5.2682 | 5.2682 | |
| free_run_error_pct | 0.1169 | 0.1187 | about 0.01 |
| subperiod_spread_pct | 2.5148 | 2.4877 | about 0.03 |
| spur_dbc | 40.159 | 40.262 | about 0.5 |
| spur64_dbc | 35.371 | 35.423 | |
| locked_current_ma | 0.65927 | 0.65926 | |
| lock_settle_ref | 0.5173 | 0.5176 | |
| first_pulse_pct | 50.739 | 50.727 | |
| sleep_current_ua | 0.042624 | 0.042624 | |

| codestep at tt | old | new |
|---|---|---|
| f63 (MHz) | 274.68 | 274.64 |
| code_settle (ns) | 28.509 | 28.511 |
| span_low (LSB) | 27.238 | 27.229 |
| dnl_carry (LSB) | -0.0071 | +0.0009 |
| inj_shift (%) | +0.0070 | -0.0067 |

Every figure is within its noise; DNL and the injection shift are small figures whose sign
moves from run to run.

## The mismatch samples get new draws

ngspice draws the mismatch numbers from one seeded generator in the order the netlist expands,
so with 126 fewer device instances the devices expanded after the dac get different numbers in
each sample.
The distribution is the same, the ten samples are not.
`signoff sim -j 8 signoff/raplock.toml lock --corner tt --samples 10 --out build/sim_lock10`
(402 s for the ten, eight at once) gave the worse-code spread 3.90 to 8.20% (sigma 1.65), one
sample over the 8% row: sample 7, 8.196% at code_hi (17, free-running error 0.435%; 7.73% at
code_lo). The old draws gave 2.49 to 7.44% (CI run of 95a9ae9). So the row's margin on ten
samples was a matter of the draw: the worst sample of either set lies within 0.6 points of the
8% limit, one under it and one over. The 100-sample run (`make mismatch100`,
notes/long-runs.md) then gave the distribution: 2.56 to 10.77% on 99 samples, 15 over 8%, so
the row is missed in distribution, whichever ten samples CI draws.

In every sample cell 0's delay against the other six is about 4.5 points larger at code_hi
(ring faster than REF, injection pulling it back) than at code_lo (0.14 to 6.15% at code_lo,
4.52 to 10.90% at code_hi). The spread itself follows it only weakly: over the 100-sample run
the correlation is 0.02 at code_lo and 0.37 at code_hi (notes/long-runs.md), so most of the
mismatch term is the ring cells' own delay mismatch.
