# wake: sub-period spread 8.8 to 11.8% at tt (open)

Seen: benches/wake.sp at tt (schematic, plain ngspice runs of notes/wake-runtime.md): locked at
code 40 (free-running +0.55%) the seven CLK sub-periods of a reference period are 4417, 4408,
4774, 4246, 4402, 4413 and 4590 ps (spread 11.8% of 4464 ps); at code 39 (-0.15%) 8.8%, and
8.82% in the sign-off run at tt. The specification allows 8%; the budget chain expects
7 max(a, 1-a) d, about 2% at d = 0.55%, plus mismatch (none in these runs). In the same sign-off
run: 7.1% at ff_hot, 18.3% at ss_hot; the ten mismatch samples at tt spread from 2.6% to over 10%.

Cause, shown on a block bench at tt (std, dac, ring, comb, buf at code 32, REF detuned from the
free-running frequency measured with INJ_EN low; spread of CLK over 16 reference periods):

1. A hidden shift when injection turns on. raplock_std held INJP at VDD while INJ_EN was low, so
   cell 0's injection device was on and hung its inner node (switch drain and wire) on P0: cell 0
   ran slower than the six others during the search (f0 0.66% lower, and 3.7% spread with no
   injection at all). With injection on, the ring's neutral frequency (where cell 0 needs no
   correction) lies about 1.5% above the frequency that the search trims, so a perfectly trimmed
   ring behaves as if detuned by -1.5%. The ring's injection bench (benches/blocks/ring_lock.sp)
   could not see it: it holds INJP and INJN low, as the ring's header assumed, and reported a
   shift of 0.0003%.
2. A fixed P/N skew at cell 0: each injected edge pulls one node of cell 0 down hard while the
   other is let go from VSS and rises on the starved current, so cell 0's P-fall to N-rise skew
   is 1.37 ns against 0.63 ns in the other cells. This sets a floor near 3.4%.

Measured: spread = 3.4% + 3.4 x |d - 1.5%| over d = -1.3% .. +3.5% (12.95% at -1.3%, 3.48% at
+1.5%, 10.31% at +3.5%).

Attempt 1 (injection current limited by a VBN mirror under the switch, block bench, -0.5%):
73 uA: 10.28%; 20 uA: 9.69%; 10 uA: 9.03%; 3 uA: 6.56% with almost no lock range. Not taken.

Attempt 2 (push-pull injection: a pfet on P0 and on N0 pulls the other node up, dummies on cells
1..6, block bench): floor and offset fall to about 2.6% and +0.9% (7.34% at -0.5%, 2.62% at
+0.9%), f0 falls 2.2 to 3.0% from the added load; not taken: it does not reach the budget and
the PRE presets would fight the pull-ups.

Attempt 3 (taken: raplock_std holds INJP low, as INJN, while INJ_EN is low, so the injection
devices are off during the search and cell 0 carries the same load as the others; INJP is now
NOR(A, ENB), skew 6.2 ps rising and 7.2 ps falling in benches/blocks/std.sp at tt): see the
figures below.

Attempt 3, figures (signoff sim signoff/raplock.toml wake --corner tt, schematic, with the ten
fixed-seed mismatch samples): nominal spread 6.42% at code 38 (free-running error 0.39%), spur
43.3 dB below the carrier, lock settled 2.54 reference periods after PRE: the tt row is met with
1.6 points to spare. The mismatch samples spread 7.4% to 20.0%, 8 of 10 over 8% (codes 30 to 47 in the seven read): mismatch, not
the injection, now dominates (DR-2's 2.5% budget), and the injection's P/N skew floor (item 2
above) is still there. Left for the corners and mismatch issue: the architecture's reserve lever
(resistor averaging between neighbouring phases) and larger switching devices.

Also seen: benches/blocks/ring_lock.sp biases the ring through a regular pfet w=2 l=2 VBP diode,
not the dac's pfet_01v8_lvt w=4 l=1, so it runs the ring near 60 MHz, about twice the IP's
operating point: its lock range (+20% / -64% at the bisection's end) is not the IP's. Not fixed
here; the model issue measures the lock range with the real dac.

In the CI run of the first circuit (five corners, schematic, with attempt 3): 4.2% at ff_hot,
3.4% at ff_cold, 20.9% at ss_hot (the buffer's amplifier at 1.62 V also shortens the first CLK
pulse there, notes/buf-sscold-amp-dead.md), no lock at ss_cold.
