* raplock_ring: seven-cell current-starved pseudo-differential ring, 32 MHz near code 27 at tt (as drawn and extracted, with raplock_dac at IBIAS = 10 uA).
* P ring: P(i+1) = starved_inv(P(i)), P0 = starved_inv(P6); N ring the same; a cross-coupled latch in
* every cell holds P(i) and N(i) complementary. Rising order P0, P2, P4, P6, P1, P3, P5, T/7 apart.
* Bias contract: VBN / VBP are the gates of the dac's nfet/pfet diodes carrying I_dac, each diode
* 1.5 (pfet) and 1.6 (nfet, fed 0.74 of the sum) of this ring's starve devices, so each pfet is limited
* to I_dac / 1.5 and each nfet to I_dac / 2.16
* (nominally 30 and 21 uA at code 32 with IBIAS = 10 uA; raplock_dac).
* Injection on cell 0 only, push-pull, behind INJ_EN's switches: while REF is high INJP pulls P0
* down and a pfet (gate injpb = not INJP) pulls N0 up; while REF is low INJN pulls N0 down and a pfet
* (gate injnb = not INJN) pulls P0 up. Both nodes of cell 0 are moved together at each REF edge, so the combiner sees
* P0 and N0 cross near mid-supply, as in the other cells (pull-downs alone moved one node hard and
* left the other to rise on the starved current: one late CLK edge, notes/wake-spread.md attempt 7).
* Cells 1..6 carry identical dummy devices, off, so all fourteen nodes see the same load.
* PD or PRE presets the one-edge state P(i) = i mod 2, N(i) = complement. PD expects the dac off
* (VBN = VSS, VBP = VDD): then nothing draws current. PRE keeps the bias on; its presets overpower
* the starved inverters (up to I_dac / 1.5) and the latch. PD, PRE and INJ_EN each enter through an input inverter.

* ---- one cell: two starved inverters, latch, two preset pairs, injection pair (or its dummy) ----
* IP/IN: inputs P(i-1)/N(i-1); OP/ON: outputs P(i)/N(i)
* GSP/GRP: gates of OP's preset pull-down (nfet) / pull-up (pfet); GSN/GRN the same for ON
* GIP/GIN: injection pull-down gates on OP/ON; GEN: their switch gate; GJP/GJN: injection pull-up
* gates on OP/ON; GENB: their switch gate (cells 1..6: all tied off)
.subckt raplock_ring_cell VDD VSS VBP VBN IP IN OP ON GSP GRP GSN GRN GIP GIN GEN GJP GJN GENB
* P-side starved inverter. Starve devices 8 um2 each (>= 4 um2, mismatch range of sub-periods),
* the same kind and length as the dac's diodes (nfet w=4 l=2 on VBN; pfet_01v8_lvt w=8 l=1 on
* VBP), so the mirror ratio is 1/1.5 on the pfet rail and 0.74/1.6 on the nfet rail (raplock_dac) at every corner. lvt on the pfet side: a
* regular pfet of l=2 needs VSG 1.66 V at 12.5 uA at ss_cold (notes/dac-headroom.md).
XSPP vpp VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* switching pair: minimum length and 4x the minimum nfet, so it is fully on early in the input ramp and
* the starve device alone sets the slope (with l=0.38 they limited the current and f rose only 16%
* for +25% I_dac, see notes/ring-span.md); gate area on the previous node about 0.38 um2
XMPP OP IP vpp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNP OP IP vnp VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNP vnp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* N-side starved inverter, identical
XSPN vpn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPN ON IN vpn VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNN ON IN vnn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNN vnn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled latch, unstarved and deliberately weak: W/L about 0.14 (nfet) and 0.42 (pfet, narrow,
* high |Vt|) keeps its pull during a transition near 3.5 uA, under the 15 uA a starved inverter gives at
* code 0; its gate area (2.9 um2 on each node) is the node's main load, sized so that 2*I_dac = 20 uA
* gives T/14 = 2.23 ns (32 MHz) at code 32, tt; larger area than needed also helps P/N matching
XLNP OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=3.9 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XLPP OP ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=1.3 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XLNN ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=3.9 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XLPN ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=1.3 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* preset pairs on both nodes (one active, one tied off, so every node carries the same drains);
* minimum devices sink/source over 100 uA, several times the starved drive plus the latch
XRNP OP GSP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPP OP GRP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNN ON GSN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPN ON GRN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* injection pair: the injecting device sits on the ring node, the INJ_EN switch below it, so with
* INJP/INJN static low the switch adds nothing to the node (shift). Size sets the lock range.
XIP OP GIP xip VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEP xip GEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN ON GIN xin VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN xin GEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* injection pull-ups (push-pull): pfet on the node, the INJ_EN switch (gate enb) at VDD below it, as
* the pull-downs. w=2 l=0.5: the best of w=1, 2 and 3 in the wake bench's spread (8.3%, 6.9% and 7.0%
* at tt; 8.0%, 6.2% and 8.9% at ss_hot; scratch runs with the pull-ups' gates still on INJP/INJN and
* schematic ring and combiner, notes/wake-spread.md attempt 7); switch W/L 11, above the pull-up's 4,
* so the pull-up sets the current
XJP OP GJP xjp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFP xjp GENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XJN ON GJN xjn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFN xjn GENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* no estimated wire loads: the drawn layout (layout/core.py) replaces them
.ends raplock_ring_cell

.subckt raplock_ring VDD VSS PD PRE VBP VBN INJP INJN INJ_EN P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6
* input inverters (the logic drives only these gates)
XPDN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRN preb PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRP preb PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XENN enb INJ_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP enb INJ_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* s = PD or PRE = nand(pdb, preb): drives the seven active preset pull-downs (and seven tied-off gates)
XSN1 s pdb xs VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN2 xs preb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP1 s pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP2 s preb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* sb = not s: drives the seven active preset pull-ups
XSBN sb s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBP sb s VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* en = not enb: the injection switches (cell 0 only)
XEEN en enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEEP en enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* injpb = not INJP, injnb = not INJN: the pull-ups' gates (cell 0 only). INJP and INJN are held low
* while INJ_EN is low (raplock_std), so taken straight they turned the pull-ups on and hung their inner
* node on P0 and N0 during the search (cell 0 slower than the others by 1.2% of the period then, a shift when
* injection turns on); inverted, the pull-ups are off whenever injection is off, as the dummies in cells 1..6.
* Minimum inverters: one pull-up gate each (their delay behind the pull-downs was not measured alone)
XIPN injpb INJP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPP injpb INJP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINN injnb INJN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINP injnb INJN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* no estimated wire loads: the drawn layout replaces them, with the phase wires (P0..P6, N0..N6)
* drawn inside this cell out to its pins on the top edge, which meet the combiner's inputs
* seven cells, one by one (matched units). Preset: even cells P low / N high, odd cells P high / N low.
*                                             IP IN OP ON GSP GRP GSN GRN GIP  GIN  GEN GJP  GJN  GENB
X0 VDD VSS VBP VBN P6 N6 P0 N0 s   VDD VSS sb  INJP INJN en  injnb injpb enb raplock_ring_cell
X1 VDD VSS VBP VBN P0 N0 P1 N1 VSS sb  s   VDD VSS  VSS  VSS VDD  VDD  VDD  raplock_ring_cell
X2 VDD VSS VBP VBN P1 N1 P2 N2 s   VDD VSS sb  VSS  VSS  VSS VDD  VDD  VDD  raplock_ring_cell
X3 VDD VSS VBP VBN P2 N2 P3 N3 VSS sb  s   VDD VSS  VSS  VSS VDD  VDD  VDD  raplock_ring_cell
X4 VDD VSS VBP VBN P3 N3 P4 N4 s   VDD VSS sb  VSS  VSS  VSS VDD  VDD  VDD  raplock_ring_cell
X5 VDD VSS VBP VBN P4 N4 P5 N5 VSS sb  s   VDD VSS  VSS  VSS VDD  VDD  VDD  raplock_ring_cell
X6 VDD VSS VBP VBN P5 N5 P6 N6 s   VDD VSS sb  VSS  VSS  VSS VDD  VDD  VDD  raplock_ring_cell
.ends raplock_ring
