# injection shift: with REF held static the injection pair is a DC pull, not a small load (open)

Seen: `injshift` (benches/injshift.sp: the whole top through raplock_std, code 32, PD falling at
20 ns, REF held static through its 500 ohm; frequency = 7 / the mean ring period, every P phase,
over the last 250 ns of 800 ns), schematic, tt, one `signoff sim ... injshift --corner tt`:
INJ_EN low 223.77 MHz; INJ_EN high, REF low 162.00 MHz (-27.6%); INJ_EN high, REF high: the ring
stops (P0 held between 0.08 and 0.22 V; 5 ring periods in the last 250 ns), so no figure.

Cause: raplock_std gives INJP in phase with REF and INJN its complement, so with REF static one
of the two injection devices on cell 0 is fully on and sinks current from P0 or N0 for the whole
period: REF low pulls N0 (the ring slows by a quarter), REF high pulls P0 (it stops). This is not
the shift of DR-10 (the injection pair's load, about 1.3 fF on a 20 fF node, when the switch turns
on), which needs both injection gates low with INJ_EN high, a state raplock_std never gives.

Fix: none yet; the 0.3% figure of the budget is not measured. A bench for it would drive the
ring's INJP/INJN low directly with INJ_EN high (ring, comb, buf and dac, without the std), or
measure the shift locked, from REF running at a known detuning. The bench and its post are kept
(no row).

Not run by CI: signoff/raplock.toml no longer lists the bench (it had no row, and its three
runs at five corners cost CI time for a figure that is not DR-10's). The shift stays open in
signoff/pending (row inj_shift); the model issue measures it with the locked neutral frequency.
