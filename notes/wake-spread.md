# wake: sub-period spread 8.8 to 11.8% at tt (open)

Seen: benches/wake.sp at tt (schematic, plain ngspice runs of notes/wake-runtime.md): locked at
code 40 (free-running +0.55%) the seven CLK sub-periods of a reference period are 4417, 4408,
4774, 4246, 4402, 4413 and 4590 ps (spread 11.8% of 4464 ps); at code 39 (-0.15%) 8.8%. The
specification allows 8%; the budget chain expects 7 max(a, 1-a) d, about 2% at d = 0.55%, plus
mismatch (none in these runs). CLK high times in the same period: 2151, 2134, 2139, 1944, 2127,
2134 and 2528 ps.

Cause (suspected, being shown on a block bench): INJP and INJN are half-period levels, and the
injection devices on cell 0 (nfet w=0.42 l=0.5) sink several times the starved inverter's
2 I_dac, so cell 0's falling edges are forced hard and fast, unlike the other six cells' starved
edges. Two sub-periods around each injected edge take the difference. The spread falls with
the detuning but does not reach the budget's d-term at d near 0.

Fix: open; see the sizing attempts below.
