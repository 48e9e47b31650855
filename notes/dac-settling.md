# dac: code steps settle in about 210 ns, not 60 ns (open)

Seen: benches/blocks/dac.sp at tt: settle_ns = 213 (0 <-> 63 wrap), 96 to 98 ns for the MSB
carry 31 <-> 32, against 60 ns; after PD falls 176 ns (code 0) and 217 ns (code 63), within
the 250 ns start-up wait.

Cause: VBP is a diode of low gm (pfet w=2 l=2 at 10 uA, Vov about 0.5 V: about 40 uS)
loading about 0.7 pF (fourteen w=4 l=2 gates plus the test mirror): tau about 17 ns; VBN
follows through the 1:1 copy, a second pole. 0.1% of the gate drive from a 0 <-> 63 step is
about 7 time constants. On the MSB carry the 32 newly switched units' drains start at 0 V
and take their charge from VBP, a glitch of tens of mV that then settles the same way.

Fix: not yet. Candidates: steer each unit's current to a dummy node held near VBP instead of
opening it (no drain glitch); feed VBN from its own pfet array (one pole, not two); the
lowest-impedance fix is the contract's (a stronger VBP diode, see dac-headroom.md).
