# dac: the drawn ring and combiner ran 27% slow, so the trim span missed 224 MHz

Seen: `signoff sim signoff/raplock.toml codestep --corner C --samples 0` with the ring and the
combiner extracted from layout/core.py (capacitance only) and the dac of notes/dac-settling.md
(30-unit reference, 20 uA per starve device at code 32): at tt 128.9 MHz at code 0, 164.6 at code
32 and 197.3 at code 63 (span_high_lsb = -24.6); at ss_hot, the fastest corner, 200.4 MHz at code 63
(-27.0); at ff_cold the post found the ring not running (6 periods in its last 130 ns). The same
bench on the schematics with the estimated wire loads gave 223.8 MHz at code 32 at tt.

Cause: capacitance the estimates left out. The compact ring carries 12.5 to 15.0 fF of wiring on
each phase node (13.7 fF mean, half of it coupling to other phases that switch against it; see
notes/layout-ring-wire-load.md), and each combiner input adds its own drawn wiring to the phase
node, against the 12 fF estimated; with the drawn combiner alone (first layout) the search's code
at tt had already moved from 38 to 50.

Fix: more current for the same ring. The dac's reference diode went from 30 to 22 units, so every
starve device carries 1.36 x its current (28 uA at code 32, tt). A first try with 20 units (1.5 x)
overshot: 224 MHz fell at code 18 at tt, 33 at ff_cold, 15 at ss_hot (codestep, extracted), f rising
close to linearly with I; 22 units bring tt back near code 32. The figures at every corner with 22
units are those of the sign-off run named in the README.

Cost: the dac and ring draw about 36% more (the locked supply current row has 0.23 mA of margin at
tt); in power-down the dac's array mirrors whatever enters IBIAS by about 185/22 = 8.4 (the
bench's 10 Mohm feeds about 0.15 uA with the bias off), see the pd figure.
