* raplock: injection-locked x7 clock multiplier, the five analog blocks wired
.subckt raplock VDD VSS IBIAS REF PD PRE INJ_EN OE T0 T1 T2 T3 T4 T5 CLK CNT OEQ
Xstd  VDD VSS INJ_EN REF INJP INJN raplock_std
Xdac  VDD VSS PD IBIAS T0 T1 T2 T3 T4 T5 VBP VBN raplock_dac
Xring VDD VSS PD PRE VBP VBN INJP INJN INJ_EN P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6 raplock_ring
* side A of the combiner takes the P phases, side B the N phases
Xcomb VDD VSS PD P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6 OUTP OUTN raplock_comb
Xbuf  VDD VSS PD OE OUTP OUTN CLK CNT OEQ raplock_buf

* estimated wire loads between blocks
* The phase wires P0..P6 and N0..N6 are drawn inside raplock_ring and come with its extraction.
CwINJP INJP VSS 2f
CwINJN INJN VSS 2f
CwVBP VBP VSS 2f
CwVBN VBN VSS 2f
CwOUTP OUTP VSS 2f
CwOUTN OUTN VSS 2f
.ends raplock
