# layout: the combiner's outputs carry 60 fF of wire, the swing drops by a third

Seen: `signoff run signoff/raplock_comb.toml` passes (comb_toggles 28 at tt, ss_cold and ff_hot),
but the same runs print out_swing_mv (OUTP-OUTN peak to peak, phases at 43.2 MHz, buffer load)
488.5 mV at tt, 358.6 mV at ss_cold and 587.6 mV at ff_hot, extracted; the schematic gives
697.2 mV at tt in the same deck (a direct ngspice run of benches/comb_alone.sp, before sign-off).

Cause: the combiner's slices stand right above their ring cells, so OUTP and OUTN are met2 tracks
across the ring's whole width (about 300 um): 61 fF on OUTP and 58 fF on OUTN in the extraction,
where the schematic had 2 fF. At 302 MHz the load resistors (5.2 kohm) no longer settle.

Fix: the compact ring (note "the drawn ring runs at half its frequency") takes the combiner's width from 298.6 to
135.5 um, and with it OUTP and OUTN (about 120 um each now, the cross pair on the left to the pins on
the right edge). Their rows no longer touch: OUTN and OUTP lie 1.8 um apart with two empty rows
between, 1.2 um from vbn, above the switches' rows; RLN's output is taken at its right head and
RLP's at its left (the other heads on two VDD bars), so their met3 drops stand 13 um apart instead
of 1 um. The inputs A_i/B_i stay on the lowest rows, their connectors short (2.2 fF on A_i, 2.4 fF
on B_i in the extraction, which is also load on the ring's phase nodes in the whole IP).

Extraction (`signoff extract signoff/raplock_comb.toml`): 33.0 fF on OUTP and 29.8 fF on OUTN (were
61 and 58), of which 8.4 fF between them (cross pair's stubs, the two tracks).
`signoff run signoff/raplock_comb.toml` (whole): SIGNOFF PASS, comb_toggles 28 at every corner;
out_swing_mv, extracted, benches/comb_alone.sp: 624.3 mV at tt (schematic 697.2 mV), 484.9 mV at
ss_cold, 734.4 mV at ff_hot (were 488.5, 358.6 and 587.6 mV). The swing is not a row; the rest of
the drop is the output tracks' length, which the slices above the seven ring cells set.
