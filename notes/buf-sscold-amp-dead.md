# buf: no clock at ss_cold (open: not fixed in the first cut)

Seen: benches/blocks/comb.sp run at ss, 1.62 V, -40 C (scratch copy of the deck with the corner
changed): the combiner works (swing_pp_mv = 599, vcm_mv = 949, comb_current_ua = 279) but the buffer
draws 0.64 uA and CLK/CNT never toggle; every CLK figure is empty. tt and ff_cold (1.98 V, -40 C)
work (ff_cold: duty_pct = 47.7, first_pulse_pct = 47.7, oeq_fall_ns = 19.7).

Cause (suspected, not yet shown): the self-biased amplifier has no standing current at this corner.
Its two tails are biased from its own drain vb, and with 1.62 V, cold ss thresholds and an input
common mode of 0.95 V the PMOS pair sees |Vgs| = 0.67 V: the loop settles at (near) zero current.

Fix to try: a combiner common mode nearer VDD/2 at low supply is not available (it follows Rl*u);
instead give the amplifier a small fixed NMOS tail in parallel (a start-up/minimum current) or
replace it with an NMOS pair and PMOS mirror load biased from the combiner's vbn.
Also seen: the ss -40 C bin of nfet_01v8 w=0.42 l=20 stops ngspice (Pclm < 0); the starve device
is now four l=5 devices in series.

Seen again in the sign-off run of the first circuit (all five corners, schematic): the wake-up at
ss_cold ends with TRIM at 63 and CAL_OK low (CNT never toggles, so every count reads 0), and the
gateoff bench (comb and buf driven by rail-to-rail phases with 1.25 ns edges) gives no clock at
ss_cold nor at ss_hot: both corners are at 1.62 V. In the whole IP at ss_hot the buffer does run
(the ring's own phases), but its first CLK pulse after OE is 38.7% of a period, under the 45%
row (DR-4): the amplifier is marginal at low supply whatever the temperature. Still open; the
corners issue takes it with the fix above.
