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

A second fault hid the size of it: benches/codestep.sp still carried the 10 fF estimated phase-wire
capacitors of its own top-level wiring, on top of the ring's extraction, which now holds the drawn
phase wires. So codestep ran the drawn ring slower than the IP does. Fixed: codestep carries only
the 2 fF estimates of the nets between blocks that are not drawn, as cells/raplock.spice.

Fix: re-centre the current. Tried, in order (the dac's reference diode, in unit widths):
- 20 units (1.5 x the first cut's current): codestep (with the double phase-wire load) put 224 MHz
  at code 18 at tt, 33 at ff_cold, 15 at ss_hot.
- 22 units (1.36 x): the sign-off wake runs (extracted, no double load) chose code 3 at tt, 14 at
  ss_cold, 15 at ff_hot, 22 at ff_cold, and found no code at ss_hot (224 MHz below code 0); the
  wake counted 272 MHz at code 32 at tt.
- 27 units (1.11 x): taken; f close to linear in I puts 224 MHz near code 32 at tt. Its figures
  at every corner are those of the sign-off run named in the README.

Cost: in power-down the dac's array mirrors whatever enters IBIAS by about 185/27 = 6.9 (the
bench's 10 Mohm feeds about 0.15 uA with the bias off), see the pd figure; and after IBIAS falls
the reference node (about 6 pF of unit gates) decays slowly, so 500 ns after EN falls the wake
bench's sleep current at tt read 2.94 uA with 22 units (0.025 uA with the first dac, which opened
its units in PD).
