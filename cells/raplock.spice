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
* The fourteen ring-to-combiner phase wires are drawn inside raplock_ring out to pins that meet
* the combiner by abutment (layout/core.py, DR-18): their capacitance comes with the ring's
* extraction, so they carry no estimate here.
CwINJP INJP VSS 2f
CwINJN INJN VSS 2f
CwVBP VBP VSS 2f
CwVBN VBN VSS 2f
CwOUTP OUTP VSS 2f
CwOUTN OUTN VSS 2f
.ends raplock
