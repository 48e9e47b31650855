# buf: CLK duty 47.7 % at tt

Seen: benches/blocks/comb.sp, tt, 1 ns phase edges: duty_pct = 47.7, first_pulse_pct = 47.7
(limit 45-55 %, but little margin for the corners).

Cause: the self-biased amplifier's output ao swings from about 0.1 V to 1.75 V around a mid point
above the first inverter's threshold (n 0.42 / p 0.84), so u's high time came out short.

Fix: first inverter n 0.7 / p 0.84 (lower threshold): duty_pct = 49.0 at tt with 1 ns edges,
47.0 with 3 ns edges. A second, mirrored amplifier driving a cross-coupled pair would remove the
dependence on the threshold; not done in this first cut.

Seen again at the corners (scratch comb.sp runs with the new NMOS-pair amplifier): u's duty was
50.3 to 51.6 % but CLK's 47.1 to 51.0 %, 3.3 % under u's at ss_cold. Cause: the CLK gate's NOR
rose through two series PMOS of 1 um (half the pull-down's strength), and its rise sets CLK's rise.
Fix: the two PMOS are 2 um: CLK within 0.8 % of u at ss_cold; CLK duty 48.8 to 51.8 % over the five
corners (cells/raplock_buf.spice header).
