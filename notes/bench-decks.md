# Bench decks: what each one runs and what it prints

The decks in `benches/` open with a title line only; what they run and how their figures are taken
is kept here. Figures named here come from `raplock/post.py` where a deck has a post script.

## wake

The whole IP with its logic in the loop, from EN rising to locked, then the power-down tail (DR-6, DR-15), 6.6 us in all. Tail: REF's last rising edge is its 193rd (6.005 us, the end of the figures' 16 reference periods); REF then stops high, IBIAS falls to zero over 10 ns from 6.03 us (the ring stops), and EN falls at 6.06 us with no clock running: the logic clears OE at once, the buffer's clock-free clear shuts the gate, and PD follows OEQ. The supply current 480 to 500 ns after EN falls is the sleep current (wake.sleep_current_ua). The logic (rtl/raplock_ctrl.sv) runs through d_cosim (Verilator, built by `make cosim`); its outputs reach the blocks through dac_bridges with 100 ps edges, each into the receiving block's own input inverter; CNT, OEQ, REF and EN reach it through adc_bridges with 50 ps delays, and the logic's own clock-to-output delay is 300 ps. Figures: raplock/post.py (wake), from wake.dat.

## pd

pd: raplock powered down, bench bias off (IBIAS source at 0, its 10 Mohm still there), REF running, logic inputs as the powered-down logic holds them (PD high, PRE, INJ_EN, OE low, TRIM at the first trial code 32). Supply current averaged over the second microsecond of a transient (32 reference periods), never from an operating point.

## gateoff

gateoff: raplock_comb + raplock_buf, OE falling with the ring running, stopped with u high, and stopped with u low (design review: "power-down hangs if the ring stops while the clock gate is open"). The buffer must shut its clock gate with no clock: its clock-free clear (node x, about 30 ns) resets L1..L3, so OEQ falls whatever state the ungated clock u stopped in.

Stimulus (the ring as the combiner sees it): P(i) = 0..vdd square wave at fph, rising at (8 i mod 14) T/14, so P0 P2 P4 P6 P1 P3 P5 rise T/7 apart; N(i) = NOT P(i). Linear 0-100 % edges of tlin (10-90 % = 1 ns), each phase through 1 kohm (a ring cell's output) into its 10 fF wire. Stopping the ring: after global edge kst (edges every T/14 from 0) every phase holds its value, as a stalled ring does. Each phase source gives nr(i) pulses (its rising edges up to kst); a phase that was high at the stop gets a step from the series PWL source that cancels its next falling ramp exactly, so it stays high (and its N stays low). kst = 100000: the ring runs. PD high until 5 ns (the logic's power-up reset clears the latches), then low. OE and PD come through 200 ohm with 0.2 ns edges (the logic's bridges). Loads as in the IP: CLK 100 fF (clock tree root), CNT 40 fF, OEQ 5 fF, 2 fF on OUTP and OUTN.

Each run: OE rises at 40 ns (gate opens), OE falls at 140 ns. Run 1, kst = 100000: the ring runs; the normal close (at most 3 ungated cycles). Run 2, kst = 58: the ring stops at 129.5 ns with u high (CLK high), before OE falls. Run 3, kst = 57: the ring stops at 127.2 ns with u low. Figures: OE falling (50 %) to OEQ falling (50 %), per run and the worst; the shortest CLK high pulse (50 % to 50 %) after OE rose, in % of the output period T/7 (4.464 ns), the worst run. tran's step, 0.2 ns, is also ngspice's cap on the time step; no other max step.


## bufstart

bufstart: raplock_comb + raplock_buf, the start-up of the buffer's input amplifier (each self-biased block must show its start-up). The amplifier (NMOS pair, mirror load, tail gate on the PD inverter's output) has no bias loop and no zero-current state; this bench shows that it starts from the two ways the IP turns it on.

Stimulus (the ring as the combiner sees it, as in gateoff.sp): P(i) square waves at fph rising at (8 i mod 14) T/14, N(i) = NOT P(i), linear 0-100 % edges of tlin, each scaled by the supply (so that during the ramp a phase never rises above VDD, as the ring's own cells cannot), each through 1 kohm (a ring cell's output) into its 10 fF wire. PD and OE come through 200 ohm with 0.2 ns edges (the logic's bridges). Loads as in the IP: CLK 100 fF, CNT 40 fF, OEQ 5 fF, 2 fF on OUTP and OUTN. VIB is the bench's ammeter in the buffer's supply.

Run pdfall: VDD steady; PD high until 20 ns (every block off), then low; OE rises at 150 ns. Run ramp:   VDD from 0 V at 10 ns to its corner value at 510 ns (a slow ramp gives no capacitive kick, the hard case for a self-biased circuit), PD low throughout (bias on from the first millivolt); OE rises at 600 ns. Per run, from the trigger (PD falling through 50 %; VDD rising through 90 % of its final value): - the first CNT rising edge after it from which seven consecutive CNT periods (one ring period) lie within 2 % of T/7 (4.464 ns): start time = that edge less the trigger; - the buffer's supply current over the ring period from that edge (from the ramp's end if that is later) against that of the last ring period before OE rises: at least 90 % (the operating current is reached); - CLK rising edges after OE rose: at least 10 (the gate opens and CLK toggles). Figures: pdfall_start_ns, ramp_start_ns, the two current ratios, buf_current_ua (last ring period before OE, run pdfall), clk edges; start_ns = the worse of the two start times. A run that fails any check prints an error and no start_ns: a dead amplifier gives no figure. tran's step, 0.1 ns, is also ngspice's cap on the time step; no other max step.


## ring_alone

ring_alone: raplock_ring alone (extracted under sign-off), biased by raplock_dac at the search's first code, 32 (TRIM = 100000), IBIAS 10 uA from the bench with 10 Mohm in parallel, and loaded by its next stage: raplock_comb on the fourteen phases, raplock_buf on the combiner (OE low, CLK 100 fF, CNT 40 fF, OEQ 5 fF). PD falls at 20 ns through the logic's 200 ohm with a 0.4 ns edge; PRE and INJ_EN low, INJP/INJN static low. Figure: f_mhz, the free-running frequency of P0 over its rising edges 6 to 14 (8 periods).

## comb_alone

comb_alone: raplock_comb alone (extracted under sign-off), loaded by its next stage raplock_buf (OE low: CNT runs, CLK gated; CLK 100 fF, CNT 40 fF, OEQ 5 fF as in the IP), driven by fourteen ring phases at 1.35 x 32 MHz (43.2 MHz, the top of the search): P(i) = 0..vdd, delayed by (8 i mod 14) T/14, so they rise in the order P0 P2 P4 P6 P1 P3 P5; N(i) = not P(i); 1.25 ns linear edges, each phase through 1 kohm (the ring's output impedance, roughly). Figures: out_toggles, rising zero crossings of OUTP-OUTN in four phase periods after 60 ns (7 per period: 28 when the cross pair never holds); out_swing_mv, the differential peak-to-peak over the same window.

The deck's transient was cut from 1200 to 600 ns (P0's 14th rising edge, the last one read, comes
at 463 ns at tt), with its 50 ps print step kept: `signoff sim signoff/raplock_ring.toml
ring_alone --corner tt`, extracted ring, gave 34.817 MHz both ways, in 92 s against 180 s. A
1 ns print step as well gave 34.870 MHz in 73 s, 0.15% higher: the 50 ps step is the time step's
cap here, and the figure follows it, so it was kept.
