# logic: raplock_ctrl, its search model and its bench

rtl/raplock_ctrl.sv runs the wake-up on REF and counts CNT with two free-running edge counters,
one on each edge. raplock/search.py is the same search in Python, and the `logic` command bench
runs the RTL against it in Verilator and runs the Icarus reset test.

## RTL changes

Two changes, neither of which moves a step of the timeline.

Every output to an analog block now comes from a flop, or from one flop and OEQ in one gate
(DR-16). PD and INJ_EN were decoded from the 3-bit state register, where a change of several
bits can pass through another state in gates.

| output | driver |
|---|---|
| PD | `pd_q & ~oeq`, where `pd_q` is set by EN low and cleared when the sequencer leaves OFF |
| INJ_EN | `inj_q \| oeq`, where `inj_q` is set with PRE when the search lands and cleared by EN low |
| PRE, OE, TRIM | flops, unchanged |
| READY, CAL_OK | flops, unchanged (logic outputs) |

The CNT counters are cleared by `cnt_run`, a REF-domain flop that follows the synchronised EN,
in place of EN's falling edge (DR-19). The failure and its fix are in
notes/logic-counter-clear.md. The clear is released asynchronously to CNT. That is safe because
every count is a difference of two samples taken at least nine REF cycles after the release, and
a ring flop caught at the release can only settle to 00 or 01, both consistent with Gray counters
at zero. The Gray counters cannot be caught, because q1 first rises on the second CNT edge after
the release. The flow's crossing list must name `cnt_run` as the counters' reset.

## Edge counters

Each edge counter is a two-flop Johnson ring on its edge of CNT (`johnson_r`, `johnson_f`) and
two 6-bit Gray counters clocked by the ring's q1, `gray_*a` on its rising edge and `gray_*b` on
its falling edge. Only q1 to q0 runs at the CNT rate, and the Gray counters step once per four
edges, which closes setup at the slow corner (notes/flow-cnt-counter-setup.md). The REF domain
samples each counter as one 14-bit vector {q1, q0, gray_a, gray_b} (`rise_s1`, `fall_s1`, then
`rise_s2`, `fall_s2`) and rebuilds its edge count mod 256.

| ring (q1 q0) | edges mod 256 |
|---|---|
| 00 | 4 bin(gray_a) |
| 01 | 4 bin(gray_b) + 1 |
| 11 | 4 bin(gray_b) + 2 |
| 10 | 4 bin(gray_a) - 1 |

q0 chooses the counter, so each Gray counter is read only at least one CNT edge away from its
own step, and only the ring's one changing bit can be caught mid-change. The count seen by the
sequencer is unchanged, so the search model and both benches are as before.

## Timeline

Cycle 0 is the first rising edge of REF after EN rises. The table is `search.timeline()` with the
RTL's parameters, and the Verilator bench checks PD, every TRIM step, PRE, OE and READY against it.

| step | REF cycle |
|---|---|
| PD falls (EN synchronised) | 2 |
| window w: TRIM steps (w = 0 keeps the reset code 32) | 8 + 20 w |
| window w: count from, count to | 10 + 20 w, 26 + 20 w |
| neighbour window (w = 6) decides: TRIM to the chosen code, PRE and INJ_EN rise | 148 |
| PRE falls | 149 |
| OE rises (INJ_WAIT = 16) | 165 |
| READY, two cycles after the first REF edge that follows the gate opening | 168 |

READY at cycle 168 is 5.25 us plus the fraction of a REF period between EN and cycle 0, which
agrees with the wake bench's 5.268 us.

## Search model

`raplock/search.py` uses numpy only and reads START_WAIT, SETTLE, COUNT, INJ_WAIT, TARGET,
CAL_TOL, NB_TOL and SYNC from the RTL.

| name | returns |
|---|---|
| `rtl_parameters(path)` | the parameters as a dict; a missing one raises `SearchError` |
| `timeline(params)` | the REF cycle of each step in the table above |
| `search(f_of_code, duty, cnt_phase, params, f_ref)` | `Result`: `code`, `cal_ok`, `ready_cycle` (None when the search fails), `counts` and `codes` of the seven windows, `steps` |

`f_of_code` is the CNT frequency in Hz, as 64 values or a function of the code. The ring starts
when PD falls at phase `cnt_phase` (in CNT cycles) and changes frequency on the REF edge at which
TRIM steps. A window's count is the number of rising and falling CNT edges between its two
sample times, each counter taken mod 256. The search then follows the RTL: a count above target
clears the bit under test, the neighbour window measures whichever of c and c + 1 lacks a count,
the nearer count wins with ties to the lower code, and CAL_OK needs the chosen count within
CAL_TOL and the neighbour window's own count within NB_TOL. READY comes SYNC cycles after the
first REF edge that follows the third rising CNT edge after OE.

A dead CNT reads 0 in every window, which is below target, so every bit stays set and the search
ends at code 63 with CAL_OK low, in the RTL and in the model. The issue expected code 0 here. The
model follows the RTL, and tests/test_search.py checks code 63.

## The logic bench

`python3 -m raplock.logic_bench` (the `logic` command bench, `no_corners`) runs two parts and
exits non-zero with no figure when a tool is missing, a compile fails or a result cannot be read.

The Verilator part compiles the RTL with tests/logic/logic_bench.cpp (`-Wall`) and runs 300
wake-ups in one model, each from a few REF cycles of power-down. The cases come from a fixed seed
(`make_cases`, seed 20261223).

| cases | ring |
|---|---|
| 276 | bent curve over codes 0 to 63 (span 40 to 60% of 224 MHz, bend up to 0.5), a step of up to 1 LSB either way at the MSB carry, 0.1 LSB of random DNL, 224 MHz at a code between -2 and 65 |
| 12 | the same with 224 MHz at a code between -30 and -8 or between 71 and 93 |
| 12 | dead CNT, stuck high or low as its start phase gives |

Every case draws CNT's duty from 40 to 60%, its start phase and EN's phase against REF. The
clock gate is a stand-in for raplock_buf, as in tests/logic/tb_raplock_ctrl.sv. A case fails when
any of these differs from the model: the final code, CAL_OK, READY's cycle, PD's fall, PRE's and
OE's rise, TRIM in each of the seven windows, or a clean power-down 40 cycles after EN falls.
The bench prints `failures` (cases that failed), `cases` and `cases_landed`.

The Icarus reset test (tests/logic/tb_raplock_reset.sv) holds EN low from time zero with no
edge, wakes to READY, then drops EN in every state (OFF to FAIL), once for 0.4 of a REF period
and once for two periods, wakes again after each, and ends with a power-down with REF running
and one with REF stopped after lock. Every output bit is sampled every 100 ps and at every
change, from the first REF edge on, because before it no flop has seen a clock or an edge of
EN. It prints `reset_unknowns`, the number of output bits that were ever X or Z.

## Results

| run | figures |
|---|---|
| `signoff sim signoff/raplock.toml logic --out build/sim_logic` (Johnson-ring counters) | failures = 0, cases = 300, cases_landed = 273, reset_unknowns = 0; 26 s |
| the same on a copy of the tree with tests/faults/logic_gray_decode.patch applied | failures = 201, cases_landed = 111, reset_unknowns = 0; 37 s |
| `python3 -m pytest -q tests` (Johnson-ring counters) | 112 passed, 1 expected failure (a case of tests/test_lock_search.py marked so before this work) |
| `signoff sim signoff/raplock.toml logic --corner tt --out build/sim_logic` (8-bit Gray counters, RTL as at ac8acde) | failures = 0, cases = 300, cases_landed = 273, reset_unknowns = 0; 27 s |
| the same with the fault patch of the 8-bit decode | failures = 261, cases_landed = 63, reset_unknowns = 0; 44 s |
| Icarus reset test on the RTL before the `cnt_run` clear | reset_unknowns = 1 (CAL_OK), 2 of 35 wake-ups short of READY |

The comparison is sensitive. Run against the results of the 8-bit counters' first row, the model with TARGET
225 in place of 224 disagreed in 170 cases, SETTLE 3 in place of 2 in 274 cases, and CNT's duty
replaced by one minus the duty in 31 cases.

The whole IP wakes with the Johnson-ring counters. `make cosim`, then `signoff sim
signoff/raplock.toml wake --corner tt --out build/sim_wake_count`, with the ring and combiner
from their extraction (the run folder's cells.spice) and the other blocks from their netlists,
took 663 s of one core. Only tt was run. The second column is the same command on the 8-bit Gray
counters (RTL as at ac8acde, run folder build/sim_wake_logic, 716 s).

| figure | Johnson-ring counters | 8-bit Gray counters |
|---|---|---|
| trim_code | 26 | 26 |
| cal_ok | 1 | 1 |
| ready_us | 5.2682 | 5.2682 |
| subperiod_spread_pct | 2.515 | 2.515 |
| spur_dbc | 40.16 | 40.16 |
| free_run_error_pct | 0.117 | 0.117 |
| locked_current_ma | 0.659 | 0.659 |
| first_pulse_pct | 50.74 | |
| lock_settle_ref | 0.517 | |
| cnt_edges_after_ready | 0 | |
| sleep_current_ua | 0.043 | 0.043 |

Every row of the wake bench was met at tt in both runs. The search chose the same code at the same time, so the transistor figures
repeat to the digits shown.
