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

Fix: a compact ring (layout/core.py), sizes and connectivity unchanged. The cell pitch is 15.6 um
(was 39.5; the ring 135.5 x 27.0 um, was 298.6 x 49.0): each half has two NMOS rows (the bias devices
SN, E on the VSS strip; MN, RN, I on the phase node above them), the latch nfet LN (l=3.9) standing
upright beside the zone, and two PMOS rows (MP, LP, RP; SP as two fingers of w=4 on the VDD strip).
A phase node's drains and gates land from both sides on one of four met2 rows between N row 2 and
P row 2 (preset and injection gates contacted away from them, level with the gate contacts), its
phase wire is one met3 connector straight up to the pin, and the ring wires are on met4, nine rows
over the cells (one left empty), where wires that overlap on neighbouring rows switch nearly together
(P_i beside N_(i+1) or P_(i+2), never beside N_i or P_(i+1)). The drains on a phase node end 0.3 um
(0.5 where the gate's stub runs beside) past the gate instead of 0.65.

Extracted wiring, `signoff extract signoff/raplock_ring.toml` (sum of the netlist's capacitors on
each node): 12.5 to 15.0 fF a phase node, mean 13.7 fF (was 37), of which 6.7 to 8.8 fF is coupling
to other phases (P_i to N_i 2.2 to 2.8 fF). Still above the 12 fF estimate; what is left is spread
over the met4 ring wire (about 33 um, two pitches), the met3 phase wire (13 um to the top edge),
the input connectors to the met4 rows and the met1 stubs.

`signoff run signoff/raplock_ring.toml` (whole): SIGNOFF PASS; ring_f_code32 on the extracted ring,
benches/ring_alone.sp: 29.23 MHz at tt, 27.14 MHz at ss_cold, 26.07 MHz at ff_hot (band 25.6 to
43.2). The margin at ff_hot is 0.47 MHz. On the way (`signoff sim ... ring_alone --corner tt`):
24.75 MHz at 19.5 fF a node (first compact draw: preset and injection gates on rows of the phase
band, fourteen met4 rows), 27.81 MHz at 14.4 fF (nine met4 rows; 24.94 MHz at ff_hot), before the
short drains.

Left: the combiner's input wiring adds to each phase node in the whole IP (2.2 to 2.4 fF a phase
input in its extraction, see the note on the combiner's output wires), which ring_alone does not see (it
simulates the combiner's schematic); the top bench will.
