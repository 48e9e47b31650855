# layout: poly resistor marker too narrow (rpm.1a, rpm.2)

Seen: the first drawn raplock_comb failed the kit's KLayout deck: rpm.1a (min. rpm width 1.27 um)
at five places and rpm.2 (min. rpm spacing 0.84 um) at three, all on the five res_high_po resistors.

Cause: each resistor had its own RPM marker, 0.2 um around its poly: 1.09 um wide for the 0.69 um
loads and dummies and 0.75 um for Rref, and 0.51 um apart on the 1.6 um resistor pitch.

Fix: one RPM marker over the whole resistor group (the two loads, their two dummies and Rref).
DRC then clean in both KLayout's deck and Magic's full rules; LVS matches 41 devices (the dummies,
both ends on VDD, are dropped as shorted).
