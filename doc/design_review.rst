raplock design review table
===========================

Each finding of the design review (DR-1 to DR-39: the plan, the landed logic and circuit, and
the fourth round's review of the model, logic, flow and datasheet) and each case of the issue
"Cases from a second review of the plan" (R2-1, R2-2), with the test or run that shows it and
its state. *Shown* means the named test or sign-off row ran and holds, at the corners it names;
*pending* names the issue that will show it; *miss* means the run was made and the figure does
not meet its bound (it stands in ``signoff/pending``). Figures name their run; "schematic" means
transistors from the hand-written netlists with estimated wire loads, "extracted" the drawn ring
and combiner (``layout/core.py``, capacitance only) with the other blocks' schematics, as every
run of ``signoff/raplock.toml`` now simulates them. The README's results table gives the figures
of the last CI run at every corner.

.. list-table::
   :header-rows: 1
   :widths: 8 30 40 22

   * - Finding
     - What it is
     - Test or run
     - State
   * - DR-1
     - The +/-32 MHz spur follows the share *a* of cell 0's correction and the half-period
       asymmetry, not the detuning; the detuning drives +/-64 MHz.
     - ``wake`` prints ``spur_dbc`` and ``spur64_dbc``; ``tests/test_measure.py`` checks the
       spectrum on edge trains and sampled waveforms with analytic spectra, a 55%-duty square
       wave among them. The ``model`` bench measures cell 0's two corrections at three
       detunings at every corner and models the spurs from the edge train (``notes/model.md``);
       ``make spur-detune`` runs the transistors locked at -4 to +4% (``notes/long-runs.md``).
     - shown: the share a is 0.499 to 0.501 at every corner, and the +/-32 MHz spur stays 38.3
       to 39.9 dB below the carrier over +/-4% on transistors while +/-64 MHz falls from 35.9
       to 15 dB; the model is within 0.42 dB of those runs (CI run of 022e794 for the model,
       ``make spur-detune`` for the points)
   * - DR-2
     - Sub-period spread: 7 max(a, 1-a) d plus mismatch; mismatch needs its own budget.
     - ``raplock:spec:subperiod_spread`` (every corner) and
       ``raplock:spec:subperiod_spread_mismatch`` (10 fixed-seed samples at tt), ``wake`` bench.
     - met at the five corners: 1.73 to 3.59% (CI run of 3143fb0, extracted ring and combiner);
       13.39% at ss_cold before issue 17. Mismatch: miss, ten samples of ``lock`` 2.42 to 8.10%,
       one over (sample 1, 8.104%; same run): pending. Attempts 1 to 7 in
       ``notes/wake-spread.md``, 8 to 11 in ``notes/spread-extracted.md``. The 100-sample run at the present
       circuit: ``notes/long-runs.md``.
   * - DR-3
     - Both-edge counting inside one rising-edge window gives only even counts.
     - Logic bench (``tests/logic/tb_raplock_ctrl.sv``, run by ``tests/test_logic.py``): cases
       ``count_within_half_cycle_*`` (CNT swept in 0.1% steps at random phase) and
       ``count_odd_seen``. The ``logic`` bench runs the RTL in Verilator against the search model
       (``raplock/search.py``, counts of every CNT edge) on 300 seeded rings, non-linear with a
       step at the MSB carry, CNT duty 40 to 60%: row ``logic_bench`` (chosen code, CAL_OK and
       READY's cycle); planted fault ``logic_gray_decode`` (one bit of a Gray decode wrong).
     - shown: 0 failures in 300 cases; the fault gives 201 (``signoff sim ... logic``,
       ``notes/logic.md``)
   * - DR-4
     - A runt CLK pulse at enable.
     - Project row ``raplock:spec:first_pulse`` (``wake.first_pulse_pct`` >= 45, every corner).
     - shown at every corner: 46.88% at ss_cold, 50.33 to 52.56% at the others (CI run of
       95a9ae9, extracted ring and combiner)
   * - DR-5
     - CNT must not clock the counters once locked.
     - Project row ``raplock:spec:cnt_quiet`` (``wake.cnt_edges_after_ready`` = 0, counted up to
       the end of the figures' window).
     - shown wherever the IP wakes (README)
   * - DR-6
     - With REF stopped after lock, EN must still power the IP down.
     - Logic bench cases ``refstop_state*`` (REF stopped in each state, ring running or stopped,
       then EN low). On transistors, the wake bench's tail: REF stops high, IBIAS falls, then EN
       falls with no clock; project row ``raplock:spec:sleep_current``
       (``wake.sleep_current_ua`` <= 2 uA, 500 ns after EN falls, every corner).
     - logic shown; transistors: the IP powers down with no clock at every corner, sleep current
       0.024 to 0.85 uA (CI run of 95a9ae9) since the dac clamps its bias in power-down and
       restarts it through a two-stage bias (``notes/pd-current.md``, attempt 3)
   * - DR-7
     - A dead ring returned a stale count that passed CAL_OK.
     - Logic bench cases ``dead_stuck_low``, ``dead_stuck_high``, ``dead_stop_window_*`` and
       ``enblip_state*``.
     - shown (logic, Icarus)
   * - DR-8
     - The start-up row could not tell the ring's mode.
     - ``raplock:spec:ring_startup`` (``startup`` bench: codes 0 and 63 from the PD preset, and
       all-equal nodes; only the fundamental mode counts).
     - shown at all five corners (CI run of 95a9ae9, extracted ring; worst 119.0 ns at ff_hot)
   * - DR-9
     - Three corners missed the ring's extremes.
     - The lock's five corners; every transistor row runs at each; ``codestep`` prints the span
       (rows ``trim_span_low`` and ``trim_span_high``: at least 3 LSB each side of 224 MHz).
     - run at every corner (README); the IP wakes at all five since the buffer's fix
   * - DR-10
     - Calibration residual (LSB, half-cycle count, DNL, shift when injection turns on).
     - ``raplock:spec:free_run_error`` (``wake`` bench, the code the search selected);
       frequency against code at 0, 31, 32, 63 and the shift in the model's block benches.
       ``codestep``: rows ``trim_dnl_carry`` (DNL at the MSB carry) and the span rows, and
       ``inj_shift`` (code 63 held with INJ_EN low and then high, INJP and INJN low; signed,
       within +/-0.3%, DR-21).
     - free-running error and the carry's DNL: README. One cause of a shift when injection turns on
       was found and removed in a block deck (the push-pull pull-ups hung on cell 0 while
       injection was off: 1.2% of the period; ``notes/wake-spread.md`` attempt 7); the shift
       itself: ``notes/inj-shift-static.md``
   * - DR-11
     - The Adler step was too short.
     - ``wake`` prints ``ready_us`` and ``lock_settle_ref``; ``model.wake_us`` from the RTL's
       cycles and the Adler settling from the worst measured restart phase (row ``wake_time``).
     - shown: wake_us 5.281 at every corner (169 cycles, settling 0.05 to 0.21 periods inside
       INJ_WAIT); READY at 5.268 us on transistors (CI run of 022e794)
   * - DR-12
     - The count clock's timing ignored both-edge counting.
     - The ``flow`` command bench (``flow/run.sh``: the kit's stock OpenROAD flow, sky130hd, on
       ``raplock_ctrl``; SDC with REF at 31.25 ns and CNT at 3.3 ns with its worst measured
       duty on each edge, asynchronous to each other; slow and fast Liberty, 5% derate): rows
       ``flow_setup_slack``, ``flow_hold_slack``, ``flow_route_violations``. Each counter has
       only same-edge paths: a two-flop Johnson ring on its CNT edge and two 6-bit Gray counters
       on the ring's q1 (``notes/flow-cnt-counter-setup.md``).
     - shown: setup 0.780 ns, hold 0.200 ns, 0 violations (``signoff sim ... flow``, notes/flow.md);
       the 8-bit Gray counters missed setup by 1.96 ns at the slow corner and were replaced
   * - DR-13
     - A fixed 10 ps step would put CI past its aim.
     - The benches take no print step below 1 ns and set ``xtrtol``; one wake run's time is
       recorded in ``notes/wake-runtime.md``; ``.ci/run`` prints its wall time.
     - shown (see the note)
   * - DR-14 / R2-1
     - Locking could start at the unstable phase, so READY could rise before lock.
     - PRE in the logic; ``wake`` prints ``restart_phase_deg``, ``locked_phase_deg`` and
       ``lock_settle_ref`` (reference periods from PRE's release until every P0 period stays
       within 0.1% of the reference, up to OE); project row ``raplock:spec:lock_settle``
       (``lock_settle_ref`` <= 16, the logic's INJ_WAIT, now 16) at every corner.
     - fixed (logic); shown at every corner (CI run of 022e794: 0.51 to 0.53 periods; the model
       bench's three releases from PRE settle within 0.51 to 1.52 periods)
   * - DR-15 / R2-2
     - Power-down hung when the ring stopped with the clock gate open.
     - The buffer's clock-free clear and PD's clear of the gate latches; ``gateoff`` bench
       (comb and buf, OE falling with the ungated clock running, stopped high, stopped low):
       project rows ``raplock:spec:gate_close`` (``oeq_fall_ns`` <= 40) and
       ``raplock:spec:gate_no_runt`` (``min_clk_high_pct`` >= 45) at every corner; logic bench
       cases ``refstop_state*`` with the ring stopped. The bench runs at each corner's temperature
       (it ran at 27 C before: ``notes/gateoff-temperature.md``). Planted fault
       ``buf_icg_latch_phase`` (the gate latch clocked in the wrong phase) is caught by
       ``gate_no_runt``.
     - shown at every corner (schematic buffer; ``notes/buf-clear-corners.md``)
   * - DR-16
     - PD and INJ_EN were decoded from a binary state register.
     - The flow's routed netlist, read for the drivers of PD, PRE, INJ_EN, OE and TRIM: project
       row ``flow_unregistered_outputs`` (each bit a flop, or one gate of one flop and OEQ).
     - shown: 0 (PD is ``pd_q & ~oeq``, INJ_EN ``inj_q | oeq``, the others flops; the RTL before
       the change gave 1, INJ_EN as an OR of three one-hot state flops and OEQ,
       ``notes/flow-inj-en-decoded.md``)
   * - DR-17
     - The wake-up margin shrank to 4%, and SETTLE was assumed.
     - ``codestep`` bench (rows ``code_settle``: <= 62.5 ns, the logic's SETTLE) and project row
       ``raplock:spec:ready_time`` (``wake.ready_us`` <= 5.4 us). Lever: INJ_WAIT from 32 to 16
       reference periods, 4.5 times the worst measured settling (``lock_settle``), which buys
       0.5 us; the timeline is restated in the README.
     - shown: code steps settle in 22.6 to 32.3 ns at the five corners (``codestep``, CI run of
       95a9ae9; ``notes/dac-settling.md``); READY at 5.268 us at every corner
   * - DR-18
     - The phase wires would lie in a cell that nothing checks.
     - ``layout/core.py`` draws the fourteen phase wires inside ``raplock_ring`` to pins that
       meet the combiner by abutment; ``signoff/raplock_ring.toml`` (DRC, LVS, extraction, row
       ``ring_f_code32``) with the planted layout fault ``ring_pins_p3_n3`` (P3 and N3 exchanged
       at the pins), caught by LVS; ``signoff/raplock_comb.toml``.
     - shown: both end SIGNOFF PASS; the IP's runs use both extractions
   * - DR-19
     - The edge counters never clear in Icarus when EN is low from time zero.
     - The Icarus reset test (``tests/logic/tb_raplock_reset.sv`` in the ``logic`` bench): EN low
       from time zero, then wakes, EN toggled in every state, power-down; row ``logic_reset``
       (every X or Z on an output counted). The counters now clear from ``cnt_run``, a REF-domain
       flop (``notes/logic-counter-clear.md``).
     - shown: 0 unknowns (the RTL before the fix gave 1: CAL_OK X, and 2 of 35 wake-ups never
       reached READY)
   * - DR-20
     - CI would not land on a two-core machine: fifteen whole wake-ups, ten of them the
       mismatch samples.
     - The mismatch row reads ``lock`` (``benches/lock.sp``: its own search in one transient,
       then locked at the two codes that bracket 224 MHz, the worse spread of the two);
       ``.ci/run`` prints its wall time, cores and core-minutes and the five longest runs; each
       bench's run time per corner in ``notes/bench-run-times.md``. At tt the wake's code (26)
       is the lock bench's lower code and the two spreads agree within 0.011 points
       (``notes/lock-bench.md``).
     - shown: the mismatch row judged on ten samples of ``lock`` in CI (2.49 to 7.44%, CI run of
       95a9ae9). CI cost: the run of 4ceaa24 took 158.8 core-minutes; KLU on the short benches
       and a shorter lock search followed (``notes/bench-run-times.md``); the run of 95a9ae9
       shared the machine with other work (181.5 core-minutes), so the cost before the model is
       not yet measured. The CI run of 022e794 (model, logic and flow in, nothing else on the
       machine) took 218.2 core-minutes and 2351 s, over the budget. With the dac's units
       merged into one instance a bit, the CI run of c0e9f88 took 125.9 core-minutes and
       1429 s on 8 cores, the whole run with the model, every bench within its budget row
       (``notes/bench-run-times.md``); its ten new mismatch draws put one sample at 8.196%
       (DR-2)
   * - DR-21
     - The shift when injection turns on was never measured.
     - ``codestep`` holds code 63 with INJ_EN low and then high, INJP and INJN low; project row
       ``raplock:spec:inj_shift`` (``codestep.inj_shift_pct``, -0.3 to +0.3%) at every corner;
       ``benches/injshift.sp`` removed.
     - shown: -0.002 to +0.013% at the five corners (CI run of 95a9ae9, extracted ring and
       comb; ``notes/inj-shift-static.md``), below the bench's resolution of about 0.015%
   * - DR-22
     - The specification's crossing runs were not made.
     - Each block's shortest bench at ff, 1.62 V, 85 C; ss, 1.98 V, -40 C; ss_cold with low
       passives; ff_hot with high passives (``notes/crossings.md``); the case that misses stays
       as row ``raplock_crossings:spec:std_skew`` in ``signoff/raplock_crossings.toml``.
     - run once: every block met its rows at the four crossings except the std's skew (14.0 ps
       at ss, 1.98 V, -40 C; 42.1 ps at ss_cold with low passives). The std was redesigned
       (``notes/std-design.md``): the row ``std_skew`` is met in CI, 4.4 and 6.7 ps (CI run of
       95a9ae9)
   * - DR-23
     - Some decks and sizes no longer described the IP.
     - ``benches/blocks/``: ``std.sp`` loads the std with the running ring, dac, combiner and
       buffer; ``dac_start.sp`` and ``comb.sp`` in line with the cells; the stale ring and dac
       decks removed (``notes/block-decks.md``); 2 fF on every internal net of the undrawn
       blocks (``notes/wire-loads-undrawn.md``); the cells' comments restyled with devices and
       nets unchanged (LVS of the ring and combiner passes).
     - shown: decks and loads; the std into its real load (the running ring) skews 0.6 to 7.2 ps
       at the five corners and both crossings (``benches/blocks/std.sp``,
       ``notes/std-design.md``), 4.4 and 6.7 ps at the crossings in CI (run of 95a9ae9)
   * - DR-24
     - Any fixed P/N current ratio balances cell 0 at one corner only (spread 13.4% at ss_cold
       in the CI run of 95a9ae9).
     - ``raplock:spec:subperiod_spread`` (every corner) and
       ``raplock:spec:subperiod_spread_mismatch`` (ten samples of ``lock``); ``lock`` prints
       ``cell0_delay_pct``. CLK's shortest high time in the spread's window: project rows
       ``raplock:spec:clk_min_high`` (``wake.clk_min_high_pct`` >= 45% of the period, every
       corner) and ``raplock:spec:clk_min_high_mismatch`` (``lock.clk_min_high_pct``, the worse
       code, ten samples at tt); ``tests/test_measure.py`` and ``tests/test_lock.py`` check the
       figure on edge trains with a short pulse, a runt and a notch.
     - shown for the corners: ``subperiod_spread`` 1.73 to 3.59% and ``clk_min_high`` 45.96 to
       52.10% at the five corners (CI run of 3143fb0, extracted ring and combiner);
       ``clk_min_high_mismatch`` 47.35 to 54.13% on the ten samples (same run). The mismatch row
       misses at one sample (8.104%): pending, DR-26. ``make mismatch100`` at this circuit:
       the shortest high time under 45% in 15 of 100 samples (lowest 35.67%), so the mismatch
       row of the high time holds on its ten samples but not in distribution
       (``notes/long-runs.md``).
   * - DR-25
     - At ss_cold the switching pfets, not the starve currents, set cell 0's edge (cell 0 crosses
       2567 ps after cell 6 against about 2220 ps for the others: 12.3% schematic, 13.4%
       extracted in CI).
     - ``raplock:spec:subperiod_spread`` at the five corners (``wake``); the cells' P/N skew at
       each corner in a note.
     - shown: lvt switching pfets (w=1.68 l=0.35) and cell 0's pull-ups and their switches lvt;
       ss_cold 13.39 to 2.82% (CI run of 3143fb0, extracted ring and combiner; 2.84% on the
       schematic with 13.7 fF estimates); the cells' P-fall to N-rise skew per corner,
       free-running and locked, in ``notes/spread-cell.md``.
   * - DR-26
     - The mismatch spread is the ring cells' delay mismatch, set by the lvt starve pfet (72% of
       the delay variance from the kit's mismatch coefficients).
     - ``raplock:spec:subperiod_spread_mismatch`` on ten ``lock`` samples; ``make mismatch100``
       recorded in ``notes/long-runs.md``; the variance budget by device group,
       ``python3 -m raplock.variance`` (``tests/test_variance.py``), in
       ``notes/variance-budget.md`` before and after.
     - miss, pending: ten samples 2.42 to 8.10%, one over (CI run of 3143fb0, extracted ring and
       combiner). The budget (``notes/variance-budget.md``): one CLK edge's sigma 42.3 ps before,
       30.7 ps after (extracted, tt); the combiner's share 53.6 to 23.6% by its switches at l=0.4
       and units at l=1.5 (``notes/comb-switch-matching.md``); the lvt starve pfet now 83% of the
       ring cell, and four times its area moved the corners more than the trim holds (attempt 9,
       ``notes/spread-cell.md``). P and N nodes of each drawn cell within 0.38 fF (``make
       balance``), and the phase wires shielded (``notes/layout-ring-redraw.md``).
   * - DR-27
     - Two levers measured worse as they stood: resistor averaging between phases, and starve
       devices at l=4 without re-centring the dac's P/N ratio.
     - Recorded as attempts in ``notes/wake-spread.md``; a retry re-centres first.
     - shown: recorded as attempts in ``notes/wake-spread.md``; the retry of larger starve
       devices re-centred the trim and the dac first and is attempt 9 in ``notes/spread-cell.md``
       (not taken, with its figures).
   * - DR-28
     - The model's detuning range is where the model breaks down (cell 0's modelled interval
       reaches zero, or a constant cap), not a spur edge.
     - ``detune_range`` printing its limiting cause (spur, lock edge or the end of the measured
       span); a test of the model's refusal outside that span.
     - pending: issue 18
   * - DR-29
     - The model's spur agreement is fitted on the runs it is compared with.
     - ``model_agreement`` with no parameter fitted on the +/-2.5% segments at tt; the two sides
       named in ``notes/model.md`` and the datasheet.
     - pending: issue 18
   * - DR-30
     - The Adler fit reads a phase that the injection pins, so its injection ratio bounds
       nothing and its settling is not the transistors'.
     - A long run at tt stepping REF outward until the ring no longer locks; the model's edge and
       settling compared with it in ``notes/model.md``.
     - pending: issue 18
   * - DR-31
     - The model's wake time restates the logic's constants and prints 5.281 us even when the
       search fails.
     - ``wake_time`` from the search's own READY cycle and the measured settling; a test with a
       trim curve on which the search fails.
     - pending: issue 18
   * - DR-32a-d
     - Checks of the logic and the flow that gate nothing: the Gray sampling-order check, the
       timing report's unread sections and empty pulse-width check, slow and fast timed in one
       session on nominal parasitics, the reset test's failed wake-ups.
     - Each a figure with a row in ``flow`` and ``logic``; a missing report fails.
     - pending: issue 18
   * - DR-32e
     - ``.ci/run``'s run-time summary exited 1 under ``set -euo pipefail`` on a run folder with
       no ``run.log``, failing a green run.
     - ``tests/test_ci.py`` runs the summary alone under ``set -euo pipefail`` on run folders
       with and without logs, none at all and forty, with ``make test``'s exit code 0 and 1.
     - shown: the exit code is kept and the folders without a log are named (the summary before
       the fix exited 1 on a green run with one such folder)
   * - DR-33
     - A wrong reference gives a wrong clock (REF 20% fast locked CLK at 268.8 MHz with READY
       high), and a failed search is silent and leaves 0.34 to 0.63 mA on until EN falls.
     - A failure output with the analog powered down, and the bad inputs (IBIAS missing, REF 30%
       fast, a dead CNT) as short rows or logic cases; the datasheet's rule that REF's frequency
       is the system's to ensure, with the trim span in REF at each corner.
     - pending: issue 21 (failure output and power-down); the datasheet's rule on REF's
       frequency: issue 18
   * - DR-34
     - The datasheet's timeline was one cycle short (2 cycles for EN's synchroniser, 168 in all).
     - One table counted from EN in the README and the datasheet: ``tests/test_timeline.py``
       checks that both give the same rows, that the steps are the RTL's
       (``raplock.model.wake_steps``) and that the total is the search's READY cycle plus the
       wait for the first REF edge (169); row ``raplock:spec:ready_time`` on transistors.
     - shown: 169 cycles, 5.28 us at most; READY at 5.268 us at every corner in the wake bench
       (CI run of c0e9f88)
   * - DR-35
     - Drawing a block strands the circuit faults planted in its schematic (a schematic-only slip
       never reaches a bench; a schematic that no longer matches fails LVS).
     - Each circuit fault of a drawn block re-planted as the same slip in drawing and schematic,
       the ring's LVS fault kept after any split of the layout script; the faults check.
     - pending: issue 20 (with issue 18 choosing the model's fault so that it survives)
   * - DR-36
     - A drawn dac brings back the units that the merge removed (about +52 core-minutes).
     - Wake and codestep at tt timed from the drawn dac before its layout key enters the IP's
       configuration; the CI run's core-minutes.
     - pending: issue 20
   * - DR-37
     - The agreement row is locked as it stands (+/-2.5%, tt).
     - The row kept; no model parameter fitted on those two segments.
     - pending: issue 18
   * - DR-38
     - A short warm check would accept a code the cold rows reject.
     - The warm window's length and tolerance from the cold rows, the arithmetic in a note;
       IBIAS stepped during the wake bench's sleep; logic cases on both sides of the tolerance;
       row ``warm_ready_time``.
     - pending: issue 21
   * - DR-39
     - A regular starve pfet has no headroom at ss_cold (a regular pfet diode at 12.5 uA needs
       1.41 V at w=8 l=2 against 0.95 V for the lvt). Also seen: a static REF with INJ_EN high
       holds an injection device on; a shorter INJ_WAIT needs ``lock_settle`` tightened with it.
     - The dac sinks' headroom at ss_cold and code 63 checked before any starve-device change
       (``notes/dac-headroom.md``); lvt devices halved in sigma by area.
     - shown for the headroom: the starve devices stay pfet_01v8_lvt w=8 l=1 with the VBP diode
       of the same kind and length; at ss_cold and code 63 VBP sits at 0.639 V and the bit-5
       sink's drain at 0.628 V (free-running block deck, schematic, ``notes/spread-cell.md``),
       well above the 0.2 to 0.34 V where the sinks compressed. The static REF and INJ_WAIT:
       pending, issue 21.
   * - Issue 26
     - REF's duty, IBIAS's tolerance and drift after wake-up were missing; detune_range was
       mis-described (items 1 to 4).
     - Datasheet pin and bias tables, integration rules, results; README results.
     - documented; bias tolerance from the CI run of 3143fb0's trim rows.
