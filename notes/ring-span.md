# ring: frequency span too narrow with long switching devices

Seen: the first cut of raplock_ring (starve w=4 l=2, switching pair nfet w=0.42 / pfet w=0.84 at
l=0.38, latch nfet w=0.42 l=3 / pfet w=0.42 l=1) ran 32 MHz at code 32 (tt), but
benches/blocks/ring.sp gave a span of only -22.1% (code 0) and +15.7% (code 63) against the bias
contract's -26% / +25% in current: f rose as I_dac^0.65 at the top end.

Cause: the switching devices, long and narrow, were still only partly on (gate near mid-rail on the
slow input ramp) when the node passed the next stage's threshold, so they, not the starve devices,
limited the current, and their share does not scale with I_dac.

Fix: switching pair at minimum length and twice the width (nfet w=0.84, pfet w=1.68, l=0.15), fully on
early in the ramp; the lost node capacitance moved into the latch (same W/L, nfet w=0.55 l=3.9,
pfet w=0.55 l=1.3), which keeps its pull near 3.5 uA. Result at tt: 32.2 MHz at code 32,
-31.0% / +28.1% (quick span check, 900 ns runs). The span is now a little wider than the current
span: the latch's fixed pull comes off the starved current, so f ~ (2*I_dac - 3.5 uA).
