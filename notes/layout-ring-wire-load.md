# layout: the drawn ring runs at half its frequency (wire load)

Seen: `signoff run signoff/raplock_ring.toml`, row ring_f_code32 (benches/ring_alone.sp: dac at
code 32, IBIAS 10 uA, combiner and buffer load), on the extracted ring: 16.16 MHz at tt, 15.36 MHz
at ss_cold, 14.55 MHz at ff_hot, against the band 25.6 to 43.2 MHz that the trim span needs to
reach 32 MHz. The same deck on the schematic without wire estimates (tt) gives 42.75 MHz (`signoff sim signoff/raplock_ring.toml ring_alone --corner tt --schematic`);
the schematic was sized for 32 MHz with 12 fF of estimated wire a phase node (2 fF internal and
10 fF phase wire).

Cause: capacitance. The extraction gives each phase node 37 fF of wiring (P0 36.9 fF, N0 37.2 fF
at the last layout), three times the estimate, of which about 17 fF is coupling to other phases
(P2 to P3 7.4 fF, P2 to N2 5.0 fF, P2 to P1 4.1 fF), which switch in the opposite sense and weigh
up to double. The floor plan puts each cell's devices in one NMOS and one PMOS row, so a cell is
39.5 um wide (the NMOS row: latch l=3.9, starve l=2 and four more devices a half) and the ring
298.6 um: the folded ring wires span two cell pitches (81 um of met2 each), and every phase node
adds about 30 um of met3 connector, 30 um of local met2 and some 60 um of met1 stubs.

Tried (pex only, same script): ring-wire pitch doubled to 1.2 um and connectors spread over a wider
zone: no change (43.6 to 43.3 fF); padding of the two one-pitch wires removed: 0.3 fF less; a cell's
own tracks moved next to its devices and each P net and its N twin put on one row: 43.6 to 36.9 fF
(kept; it also makes P0 and N0 equal within 1%, before 43.6 against 41.9 fF).

Fix (not done): a compact cell, about 15 um pitch or less, with the NMOS devices of a half in two
rows and the phase nodes' stubs short; or the ring resized for the drawn load (more starve
current per cell, a smaller latch), which is the lead's decision. The row stays unmet and pending.
