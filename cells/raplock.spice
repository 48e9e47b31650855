* raplock: 32 MHz in, 224 MHz out, by injection locking of a seven-cell ring and a 7-push combiner.
* The five analog blocks wired. The leaf cells are not included here: a bench includes them (or
* the sign-off tool supplies them), and then this file.
*
* Ports: supply VDD VSS; IBIAS (10 uA into the pin); REF (32 MHz); logic inputs PD PRE INJ_EN OE
* T0..T5 from raplock_ctrl, each taken by the receiving block's own input inverter; outputs CLK
* (224 MHz, gated), CNT (ungated, for the counters while OE is low) and OEQ (the gate's state).
.subckt raplock VDD VSS IBIAS REF PD PRE INJ_EN OE T0 T1 T2 T3 T4 T5 CLK CNT OEQ
Xstd  VDD VSS INJ_EN REF INJP INJN raplock_std
Xdac  VDD VSS PD IBIAS T0 T1 T2 T3 T4 T5 VBP VBN raplock_dac
Xring VDD VSS PD PRE VBP VBN INJP INJN INJ_EN P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6 raplock_ring
* side A of the combiner takes the P phases, side B the N phases
Xcomb VDD VSS PD P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6 OUTP OUTN raplock_comb
Xbuf  VDD VSS PD OE OUTP OUTN CLK CNT OEQ raplock_buf
* Estimated wire loads (architecture, benches) for the wires between blocks that are not drawn:
* 2 fF a net.
* ESTIMATES, while the IP runs the ring's schematic (signoff/raplock.toml gives only the combiner
* its layout; the first drawn ring carries about 37 fF a phase node, notes/layout-ring-wire-load.md):
* 12 fF on each phase node, the 10 fF phase wire and the 2 fF of the ring cell's own output wire,
* which raplock_ring's schematic no longer carries since it is compared with its layout. They go
* when the compact ring's extraction replaces them (the phase wires lie inside raplock_ring, DR-18).
CwP0 P0 VSS 12f
CwP1 P1 VSS 12f
CwP2 P2 VSS 12f
CwP3 P3 VSS 12f
CwP4 P4 VSS 12f
CwP5 P5 VSS 12f
CwP6 P6 VSS 12f
CwN0 N0 VSS 12f
CwN1 N1 VSS 12f
CwN2 N2 VSS 12f
CwN3 N3 VSS 12f
CwN4 N4 VSS 12f
CwN5 N5 VSS 12f
CwN6 N6 VSS 12f
CwINJP INJP VSS 2f
CwINJN INJN VSS 2f
CwVBP VBP VSS 2f
CwVBN VBN VSS 2f
CwOUTP OUTP VSS 2f
CwOUTN OUTN VSS 2f
.ends raplock
