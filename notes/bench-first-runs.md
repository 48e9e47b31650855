# benches: the first sign-off runs of pd, startup and wake gave no figure (bench, not circuit)

Seen: `signoff sim signoff/raplock.toml pd --corner tt` stopped at 51.9 ns with "Timestep too
small" (`.tran 10p 2u`); `signoff sim ... startup --corner tt` ended with "Error: &vdd: no such
variable"; and raplock/post.py, run on the startup records, stopped with KeyError 'p0'.

Cause: the 10 ps print step capped ngspice's time step, as in notes/std-timestep.md; the decks
ended with `echo "vdd = $&vdd"`, but `.save` keeps no vector named vdd, and any ngspice error
voids a run; wrdata names a probed inner node v(xdut.p0), which the loader did not reduce to p0.

Fix: `.tran 1n` in pd, startup and wake (the edges set the step); the echo line removed (the
figures take vdd from the records); the loader keeps the last part of a hierarchical name, and
a missing column is reported as an error, not a traceback. pd at tt then gave 0.0055 uA, startup
174.7 ns.
