# gateoff: every corner ran at 27 C

Seen: `signoff sim signoff/raplock.toml gateoff --corner ss_cold` logged "Doing analysis at
TEMP = 27.000000" (supply 1.62 V). The first circuit's gateoff figures at ss_cold, ff_hot,
ff_cold and ss_hot were taken at 27 C.

Cause: benches/gateoff.sp kept its own `.temp 27` line; signoff writes the corner's `.temp` before
the deck's lines, and the deck's later line won. (The other benches have no .temp line.)

Fix: the line is gone (ngspice runs at 27 C when the deck is run alone). The logs now read
TEMP = -40 at ss_cold and ff_cold, 85 at ff_hot and ss_hot. Run at the right temperature, the
first-cut clear took 51 ns at ss_hot (notes/buf-clear-corners.md).
