* raplock_ring: seven-cell current-starved pseudo-differential ring with injection on cell 0

* one cell: P-side and N-side starved inverters, latch, preset pairs, injection pair or its dummy
.subckt raplock_ring_cell VDD VSS VBP VBN IP IN OP ON GSP GRP GSN GRN GIP GIN GEN GJP GJN GENB
* P-side starved inverter
XSPP vpp VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 8 um2 for matching, the VBP diode's kind and length; lvt for headroom at ss_cold
XMPP OP IP vpp VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ lvt at the kit's shortest lvt length: the regular pfet's threshold set the edge at 1.62 V, -40 C; w=0.84 and 3.36 spread more
XMNP OP IP vnp VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNP vnp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 8 um2 for matching, the VBN diode's kind and length

* N-side starved inverter
XSPN vpn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPN ON IN vpn VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNN ON IN vnn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNN vnn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch
* It is unstarved and deliberately weak, so it holds P and N complementary without slowing a
* transition: its pull stays near 3.5 uA against at least 15 uA of starved drive at code 0. Its gate
* area, 2.9 um2 on each node, is the node's main load and sets the stage delay.
XLNP OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=3.9 ad=0.1595 as=0.1595 pd=1.68 ps=1.68   $ W/L 0.14
XLPP OP ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=1.3 ad=0.1595 as=0.1595 pd=1.68 ps=1.68   $ W/L 0.42, narrow for a high |Vt|
XLNN ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=3.9 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XLPN ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=1.3 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* preset pairs, one active and one tied off a node, so every node carries the same drains
XRNP OP GSP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ over 100 uA, several times the starved drive and the latch
XRPP OP GRP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNN ON GSN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPN ON GRN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* injection pull-downs
* The injecting device sits on the ring node and the INJ_EN switch below it, so with INJP and INJN
* static low the switch adds nothing to the node.
XIP OP GIP xip VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sets the lock range
XEP xip GEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN ON GIN xin VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN xin GEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* injection pull-ups
XJP OP GJP xjp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt as the cell's own pull-up, so it tracks it over the corners; w=2 the best of 1, 2 and 3
XFP xjp GENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ lvt as the pull-up; W/L 4.8 against its 4, the two share the drop
XJN ON GJN xjn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFN xjn GENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends raplock_ring_cell

.subckt raplock_ring VDD VSS PD PRE VBP VBN INJP INJN INJ_EN P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6
* input inverters
XPDN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRN preb PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRP preb PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XENN enb INJ_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP enb INJ_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* preset: s = PD or PRE, sb = not s
XSN1 s pdb xs VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives seven pull-downs and seven tied-off gates
XSN2 xs preb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP1 s pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP2 s preb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSBN sb s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBP sb s VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* injection switch gate, en = INJ_EN
XEEN en enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEEP en enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-up gates, injpb = not INJP and injnb = not INJN
* Inverted, so the pull-ups are off whenever injection is off: taken straight from INJP and INJN,
* which are held low then, they hung their inner node on P0 and N0 during the search.
XIPN injpb INJP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPP injpb INJP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINN injnb INJN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINP injnb INJN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* seven cells, even cells preset P low and odd cells P high
* Cell 0 injects push-pull: INJP pulls P0 down while injpb pulls N0 up, and INJN pulls N0 down
* while injnb pulls P0 up. Cells 1 to 6 carry the same devices tied off.
*                                             IP IN OP ON GSP GRP GSN GRN GIP  GIN  GEN GJP  GJN  GENB
X0 VDD VSS VBP VBN P6 N6 P0 N0 s   VDD VSS sb  INJP INJN en  injnb injpb enb raplock_ring_cell
X1 VDD VSS VBP VBN P0 N0 P1 N1 VSS sb  s   VDD VSS  VSS  VSS VDD  VDD  VDD  raplock_ring_cell
X2 VDD VSS VBP VBN P1 N1 P2 N2 s   VDD VSS sb  VSS  VSS  VSS VDD  VDD  VDD  raplock_ring_cell
X3 VDD VSS VBP VBN P2 N2 P3 N3 VSS sb  s   VDD VSS  VSS  VSS VDD  VDD  VDD  raplock_ring_cell
X4 VDD VSS VBP VBN P3 N3 P4 N4 s   VDD VSS sb  VSS  VSS  VSS VDD  VDD  VDD  raplock_ring_cell
X5 VDD VSS VBP VBN P4 N4 P5 N5 VSS sb  s   VDD VSS  VSS  VSS VDD  VDD  VDD  raplock_ring_cell
X6 VDD VSS VBP VBN P5 N5 P6 N6 s   VDD VSS sb  VSS  VSS  VSS VDD  VDD  VDD  raplock_ring_cell
.ends raplock_ring
