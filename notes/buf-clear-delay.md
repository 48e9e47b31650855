# buf: clock-free close came too early (19.5 ns) with a 9 um2 capacitor

Seen: benches/blocks/comb.sp, tt, phases held, OE falling: oeq_fall_ns = 19.5, below the 25-40 ns
window (it must stay well above the slowest normal close, 3 ungated cycles = 13.4 ns).

Cause: the delay is C (x - threshold) / I with I about 2.7 uA from the l=20 starve device;
the 3 x 3 um MOS capacitor (about 80 fF) gave too little C.

Fix: capacitor 3.5 x 4 um (14 um2, about 130 fF): oeq_fall_ns = 32.6 at tt. The delay tracks the
starve device's current, so ss_cold and ff_hot move it; see the corner figures in the report.
