* raplock_comb: 7-push combiner
.subckt raplock_comb VDD VSS PD A0 A1 A2 A3 A4 A5 A6 B0 B1 B2 B3 B4 B5 B6 OUTP OUTN

* power-down inverters
XMI1N pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ PD input inverter, minimum
XMI1P pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x for a balanced threshold
XMI2N pdi pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pdi = PD, drives two small gates
XMI2P pdi pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference
XMR1 nr pdi VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ PD switch of the reference; hvt: leakage at ff_hot, 25 mV drop at 14 uA
XRREF nr vbn VSS sky130_fd_pr__res_high_po_0p35 l=62   $ Rref about 63 kohm: (1.8 V - 0.87 V)/63k = 14 uA
XMREF vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1.5 ad=0.406 as=0.406 pd=3.38 ps=3.38   $ reference diode, 1.4/4 of a unit: u = 2.86 Iref; l=1.5 as the units
XMOFF vbn pdi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ PD: vbn to VSS, every unit off

* switches and their current units, one by one
* A switch is w=1 l=0.4: l=0.4 leaves the kit's short-channel factor on nfet_01v8's threshold
* draw (2.36 at l=0.15, 1.59 here), so sigma Vt is 8.4 mV, not 20.4 (issue 17 item 2; the switches
* were 47% of a CLK edge's variance). w stays 1: a wider switch matches better but loads its ring
* phase more, and the slice keeps its width. It carries 10% of its unit's current at 0.77 V on its
* phase and 90% at 1.28 V (tt), inside the phase's ramp, so the P fall and the N rise of one cell
* still hand over near their crossing.
XMSA0 OUTN A0 sa0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch A0: sigma Vt 8.4 mV (kit); cgg 1.86 fF on P0 over its swing, 1.23 fF more than at l=0.15
XMUA0 sa0 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ current unit u, 6 um2: sigma Vt 1.47 mV (1.84 at l=1), 43% of the combiner's edge variance at l=1 once the switch was long; Vdsat about 0.25 V
XMSA1 OUTN A1 sa1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA1 sa1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA2 OUTN A2 sa2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA2 sa2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA3 OUTN A3 sa3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA3 sa3 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA4 OUTN A4 sa4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA4 sa4 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA5 OUTN A5 sa5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA5 sa5 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA6 OUTN A6 sa6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA6 sa6 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB0 OUTP B0 sb0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch B0, as A0
XMUB0 sb0 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ current unit u, as XMUA0
XMSB1 OUTP B1 sb1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB1 sb1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB2 OUTP B2 sb2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB2 sb2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB3 OUTP B3 sb3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3 sb3 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB4 OUTP B4 sb4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB4 sb4 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB5 OUTP B5 sb5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB5 sb5 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB6 OUTP B6 sb6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB6 sb6 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
* Its tail carries 0.7 of one switch's current, so a count change always overrides it and the pair
* never holds.
XMX1 OUTP OUTN sx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ full steer at +/-0.25 V; drawn as two fingers w=0.5, ABBA with XMX2 (common centroid), same W and L totals
XMX2 OUTN OUTP sx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drawn as two fingers w=0.5 (ABBA)
XMXT sx vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1.5 ad=0.812 as=0.812 pd=6.18 ps=6.18   $ Ix = 0.7 u = 28 uA; l=1.5 as the units, so the ratio holds

* loads
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po_0p69 l=10   $ 5.2 kohm: high side VDD - 3u Rl = 1.17 V, low side 0.82 V
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po_0p69 l=10   $ 5.2 kohm, load of side A
.ends raplock_comb
