# std: REF duty distortion across corners (open)

Seen: benches/blocks/std.sp prints inj_asym_ps, the difference between INJN's rise after
REF falls and INJP's rise after REF rises (at 0.3 vdd, about the injection nfet's
threshold). Skew at vdd/2 is met everywhere (<= 6.6 ps), but inj_asym_ps is 14 at tt,
28 at ss_cold and 31 at ff_hot. The first try (NOR pfets 4 um, A driver pfet 4 um hvt)
gave 8 / 65 / 5 ps.

Cause: REF arrives with 0.5 ns edges, so the NOR's switching point decides when each
half-period starts: 1 mV of offset from vdd/2 is about 0.3 ps per edge. The switching
point moves with the process and supply (near threshold at 1.62 V, -40 C) by +-60 mV;
hvt pull-ups add to it at ss_cold.

Fix so far: sizes chosen to balance the three corners (NOR pfets 4 um, A driver 8 um hvt);
worst 31 ps, about -30 dBc on the budget chain's half-period term (binding row -18 dBc).
Not closed: a switching point that tracks vdd/2 at every corner, or compensation in the ring.
