# layout: the ring's push-pull injection drawn (pull-ups and their INJ_EN switches)

What was drawn (layout/core.py): in every ring cell, P row 1 now holds one diffusion across the
cell's zone, OP | XJP | xjp | XFP | VDD | XFN | xjn | XJN | ON, the P half and N half mirror images.
The switches' shared VDD source sits at the zone centre, on li to the VDD strip; xjp and xjn have no
contact; where the pull-up and its switch differ in width the diffusion steps back 0.3 um from each
gate. The gates are contacted below, to band T3. The pull-up's drain reaches the phase wire above it
(the met3 connector at 1.15 um from the zone centre) by a 0.7 um met2 jog. The phase nodes get no new
row and no new connector. To make room, SP is now two fingers on one diffusion with a shared drain (vpp),
outside the stack (0.7 um diffusion to diffusion, lvtn 0.45 um from the stack). Band T3 has three more
rows, EB, JP and JN, carrying enb, INJP and INJN to cell 0's stack through met3 jumpers in the gap
before cell 0. In cells 1..6 the gates land on VDD2. The ring is 135.5 x 28.8 um (was 27.0 um high).
The cell pitch is still 15.6 um, so raplock_comb is unchanged (its GDS is the same shape for shape).
The sizes are in RING_CELL ('J', 'F'). Pull-up w = 1 and w = 3 were drawn with the schematic
temporarily set to match: DRC and LVS pass (`signoff run signoff/raplock_ring.toml --only drc,lvs`).

Phase-node wiring, extracted (sum of the capacitors on each node in the capacitance-only netlist):
- before (the previous layout against the previous schematic, `signoff extract signoff/raplock_ring.toml`):
  mean 13.73 fF, 12.50 to 15.00 fF a node; P_i to N_i 2.15 to 2.82 fF; 537.5 fF of wiring in all.
- after (`signoff run signoff/raplock_ring.toml`, its pex netlist): mean 14.26 fF, 13.01 to 15.42 fF
  a node; coupling to other phases 6.8 to 8.7 fF, as before; P_i to N_i 2.22 to 2.82 fF;
  raplock_ring.wiring_fF 583.5 fF.
- Of the 0.53 fF more a node, about 0.18 fF comes from the taller cell. Measured by adding the three
  T3 rows, left empty, to the previous layout: 13.91 fF mean. The rest is the pull-up's drain contacts,
  the jog and the phase wire's run over the stack.

Tried on the way (extraction only): a drain contact column over the whole 2 um took 14.40 fF. Two
contacts at its top instead (kept) took 14.26 fF. With the jog moved above the gates' poly: 14.41 fF
against 14.40, no gain. With xjp 0.5 um instead of 0.6: 14.25 fF, not kept.

Ring row ring_f_code32, benches/ring_alone.sp on the extracted ring (dac at code 32, IBIAS 10 uA),
`signoff run signoff/raplock_ring.toml` (whole, SIGNOFF PASS, LVS fault ring_pins_p3_n3 caught):
32.68 MHz at tt, 29.66 MHz at ss_cold, 30.27 MHz at ff_hot (band 25.6 to 43.2 MHz). For comparison,
the previous layout with the previous schematic (pull-downs only, same dac) gave 35.00, 31.45 and
32.34 MHz (`signoff sim signoff/raplock_ring.toml ring_alone --corner X`, each corner alone). That is
6 to 7% lower with the new devices on every node and their wiring. `signoff run
signoff/raplock_comb.toml`: SIGNOFF PASS, comb_toggles 28 at all three corners.

Failure met: the first draw failed DRC (Magic: 42 of 'P-diffusion contact width < 0.17um (licon.1)',
on the N half's pull-up drains). Cause: the stack's implant entry was given from the N half's outer
edge to the zone centre, right to left. The implant box, grown by GAP/2 at each named end, then
shrank instead, and psdm stopped short of the N half's drain contacts. Fix: one implant entry over
the whole stack, left to right. DRC is clean and LVS matches (196 extracted devices: the schematic's
182 with SP drawn as two fingers a half).

## The pull-ups' gates from their own inverters (injnb, injpb)

The schematic now drives cell 0's pull-up gates from two more top-level inverters, XINN/XINP (injnb =
not INJN, to P0's pull-up) and XIPN/XIPP (injpb = not INJP, to N0's), so that the pull-ups are off
while injection is off. Drawn (layout/core.py, RING_TOP 'IPN' .. 'INP'): the two nfets in N row 1 under
the top pfets PDP and PRP, the two pfets in P row 1 over SN1 to SBN, in the halves of the two rows that
were empty, each new stub 0.45 um or more from the stubs it passes. Their gates tap the INJP and INJN
rows of band T1; their drains reach the T3 rows JP (now injnb) and JN (now injpb), which run on to cell
0's stack. The INJP and INJN jumpers before cell 0 are gone; enb's stays. Cell 0's place, the cell
pitch and the ring's size (135.5 x 28.8 um) are unchanged, so raplock_comb is the same GDS, shape for
shape (klayout's LayoutDiff against the previous build).

`signoff run signoff/raplock_ring.toml` (whole): SIGNOFF PASS; DRC clean; LVS 186 devices and 23 ports
match; the fault ring_pins_p3_n3 caught by LVS (its hunk applies at an offset of 20 lines, left unchanged).
Extracted (its pex netlist): raplock_ring.wiring_fF 596.0 fF (583.5 before; injpb and injnb, whose met2
rows JP and JN now run from the inverters to cell 0, carry 9.63 and 9.49 fF); the phase nodes as before,
mean 14.26 fF, 13.01 to 15.42 fF a node, P_i to N_i 2.22 to 2.82 fF; P0 and N0 couple 0.22 and 0.15 fF
to injpb and injnb. Ring row ring_f_code32 (benches/ring_alone.sp on the extracted ring, INJ_EN, INJP and
INJN low): 33.07 MHz at tt, 29.89 MHz at ss_cold, 30.71 MHz at ff_hot (32.68, 29.66, 30.27 MHz in the
previous run, whose pull-ups took INJP and INJN, held low, on their gates: on). `signoff run
signoff/raplock_comb.toml` (whole): SIGNOFF PASS, comb_toggles 28 at tt, ss_cold and ff_hot,
raplock_comb.wiring_fF 208.7 fF.
