# std: "Timestep too small" at a REF edge

Seen: first run of benches/blocks/std.sp with `.tran 0.01n 505n` stopped at 51.9 ns
("timestep too small ... trouble with node ven#branch").

Cause: a 10 ps print step also caps the internal step (ngspice takes min(tstep, span/50) as
the maximum step); with reltol 1e-4 the step control collapsed at the PULSE corner.

Fix: `.tran 0.2n 505n` (no forced fine step); the step is set by truncation error on the
edges. A 0.02n print step (which now runs) moves the skews by 0.1 ps and inj_asym_ps by 0.5 ps.
