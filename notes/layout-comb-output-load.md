# layout: the combiner's outputs carry 60 fF of wire, the swing drops by a third

Seen: `signoff run signoff/raplock_comb.toml` passes (comb_toggles 28 at tt, ss_cold and ff_hot),
but the same runs print out_swing_mv (OUTP-OUTN peak to peak, phases at 43.2 MHz, buffer load)
488.5 mV at tt, 358.6 mV at ss_cold and 587.6 mV at ff_hot, extracted; the schematic gives
697.2 mV at tt in the same deck (a direct ngspice run of benches/comb_alone.sp, before sign-off).

Cause: the combiner's slices stand right above their ring cells, so OUTP and OUTN are met2 tracks
across the ring's whole width (about 300 um): 61 fF on OUTP and 58 fF on OUTN in the extraction,
where the schematic had 2 fF. At 302 MHz the load resistors (5.2 kohm) no longer settle.

Fix (not done): the compact ring of notes/layout-ring-wire-load.md shortens these tracks with it.
Until then the row (toggles) is met and the swing is recorded here.
