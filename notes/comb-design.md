# raplock_comb: how the combiner works and is sized

This note keeps the reasons that used to open `cells/raplock_comb.spice`.

Side A (A0 to A6, the ring's P0 to P6) pulls OUTN and side B (B0 to B6, N0 to N6) pulls OUTP. Each
switch sits on its own matched current unit u, so a side sinks n u with n = 3 or 4 conducting
switches. The two sides alternate every T/14 in antiphase and OUTP - OUTN runs at 7f, with
harmonics 1 to 6 cancelled. A switch is fully on once its gate is about 0.8 V above VSS (its unit
at Vdsat), near mid-swing, so the P fall and the N rise of one ring cell hand over at their
crossing.

The cross-coupled pair adds Ix = 0.7 u of regeneration. That is below one switch's u, so every
change of the conducting count overrides it and the pair can never hold.

u is a mirror of (VDD - Vgs)/Rref (Iref = 14 uA at tt, u = 2.86 Iref = 40 uA), and the swing is
Rl (u + Ix), so the ratio Rl/Rref, not the absolute sheet resistance, sets it. With Rl = 5.2 kohm
the high side sits at VDD - 3u Rl = 1.17 V and the low side at VDD - (4u + Ix) Rl = 0.82 V.

The switches are w=1 l=0.4 (0.4 um2 of gate, cgg 1.86 fF on each ring phase averaged over its
swing, benches/blocks/comb_load.sp), with a sigma Vt of 8.4 mV from the kit; at l=0.15 they had
20.4 mV (the kit scales nfet_01v8's draw by 2.36 at that length) and were about half of a CLK
edge's timing variance (notes/comb-switch-matching.md). A switch carries 90% of its unit's
current once its phase is at 1.28 V (tt; 1.23 V at ss_cold), still inside the phase's ramp.

The units are w=4 l=1.5 (6 um2, sigma Vt 1.47 mV). Their Vdsat is about 0.25 V, an estimate:
0.2 V at l=1, scaled by sqrt(1.5). The reference diode and the cross pair's tail have the same
length, so the ratios u = 2.86 Iref and Ix = 0.7 u hold. They were l=1 until the switches grew
long. Then the units' edge sensitivity rose, and they were 43% of the combiner's edge variance.

With PD = 1 nothing draws current (vbn at VSS, the reference switch open) and OUTP = OUTN = VDD.

Figures at tt, 1.8 V, 27 C from benches/blocks/comb.sp (schematic, before the layout): u = 40 uA,
328 uA in all, OUTP - OUTN 0.71 V peak to peak around a 0.98 V common mode; the combiner toggles
at 1.35 and 0.74 times 224 MHz.

The combiner is drawn (layout/core.py) and simulated from its capacitance-only extraction, so it
carries no estimated wire loads.
