* raplock_buf: combiner output to a rail-to-rail clock, and the integrated clock gate
*
* 1. Input amplifier: NMOS differential pair with a PMOS mirror load and a fixed tail whose gate is
*    the PD inverter's output pdb (at VDD while PD is low). It needs no bias pin, works from the
*    combiner's common mode (0.93 to 1.05 V) down to VDD = 1.62 V, and gives an almost rail-to-rail
*    ao; two inverters give the ungated clock u (and ub). It has no zero-current state: no node of
*    the amplifier sets its own tail current (the tail's gate is a logic level, the mirror diode only
*    follows the pair), so it conducts as soon as PD falls or the supply rises;
*    benches/bufstart.sp shows it (row buf_start). The first cut's self-biased complementary
*    amplifier (Bazes) settled at zero current at 1.62 V (notes/buf-sscold-amp-dead.md).
* 2. OE passes L1 (transparent u low) and L2 (transparent u high): a flip-flop on u's rise against
*    metastability. L3, the clock-gate latch, is transparent while u is low, so its output g only
*    changes while u is low: CLK = u AND g, CNT = u AND NOT g have no runt pulse.
* 3. Clock-free closing: node x follows OE up at once (PMOS) and falls through a poly resistor into
*    a MOS capacitor; 21 to 31 ns after OE falls, x passes the inverter threshold and the reset r
*    clears L1..L3, so OEQ falls even with the clock stopped. The normal close takes at most about
*    3 ungated cycles (13.4 ns), so with the clock running the reset only clears latches already clear.
* 4. PD: the tail (gate pdb) and the mirror's supply switch open, ao to VSS (u low), latches reset:
*    CLK, CNT, OEQ low; no static current.
* Figures (schematic; benches/blocks/comb.sp with each corner's models, supply and temperature as
* signoff writes them; CLK into 100 fF, C V f of that load about 40 uA at tt):
*   corner   CLK duty  first pulse  I(OE high)  I(OE low)  clear (clock stopped)  CNT duty 1.35x/0.74x
*   tt        50.9 %    50.9 %       87.5 uA     54.4 uA    25.1 ns                51.2/50.6 %
*   ss_cold   48.8 %    48.8 %       70.6 uA     41.4 uA    31.0 ns                48.7/49.3 %
*   ff_hot    51.8 %    51.8 %      107.1 uA     70.4 uA    22.7 ns                52.0/51.1 %
*   ff_cold   50.6 %    50.6 %      107.9 uA     71.5 uA    30.3 ns                50.5/50.3 %
*   ss_hot    51.5 %    51.5 %       72.5 uA     42.8 uA    20.8 ns                51.9/51.0 %
* Power-down (benches/blocks/comb_pd.sp, ff_hot): 0.76 uA.
*
.subckt raplock_buf VDD VSS PD OE OUTP OUTN CLK CNT OEQ
*
* input inverters (the logic drives only these gates), then active-high internal copies

XMI1N pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ PD input inverter
XMI1P pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2N pdi pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pdi = PD
XMI2P pdi pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3N oeb OE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ OE input inverter
XMI3P oeb OE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI4N oei oeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ oei = OE, data of L1
XMI4P oei oeb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
*
* input amplifier: NMOS pair, PMOS mirror load, a tail with its gate on pdb (at VDD while PD is low).
* Why not the self-biased complementary pair of the first cut: at 1.62 V the combiner's common mode
* (0.93-0.98 V) leaves the PMOS pair about 0.65 V of |Vgs| less its tail's drop, so the loop that
* biases both tails from the amplifier's own drain settled at zero current at ss_cold (no clock) and
* at a few uA at ss_hot (notes/buf-sscold-amp-dead.md). An NMOS pair needs only Vgs + the tail's
* Vds below the common mode, and the mirror diode sits VDD - |Vgs| above the pair's drains: headroom
* at 1.62 V. The tail is no loop: it conducts as soon as PD falls (no zero-current state, nothing to
* start), about 14 uA at ss_cold, 22 uA at tt, 36 uA at ff_cold (it runs in triode, so it tracks VDD).
* Outputs: ao follows OUTP and swings from about 0.05-0.2 V (the pair's source) to VDD; the pair
* steers fully at the combiner's 0.3 V single-sided swing.

XMA1 d1 OUTP sn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ NMOS pair: Vov about 0.1 V at half the tail, steers fully at 0.15 V; 2 um keeps the combiner's load that of the old pair
XMA2 ao OUTN sn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3 d1 d1 sp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ mirror diode: small, so its pole (d1) stays near 2 GHz; pulls ao up with the whole tail current
XMA4 ao d1 sp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA5 sn pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ tail, gate on pdb; l=0.8: 22 uA at tt, ao slews about 3 V/ns
XMA8 sp pdi VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ PD series switch of the mirror, a few mV at 36 uA
XMA9 ao pdi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ PD: ao low, so u low; the tail and the mirror's switch are open, so the on pair (inputs at VDD) joins no rail to another
*
* ungated clock u and its complement ub (each drives the latches' clocks, about 10 fF)

XMU1N u1 ao VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ restores ao to the rails; n 0.42 against p 0.84: threshold near the middle of ao's swing, u duty 49-51.5 %
XMU1P u1 ao VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU2N u u1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ u, ungated clock
XMU2P u u1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98   $ hvt: off in PD with the supply across it (pfet_01v8 leaks about 40 nA/um at ff, 85 C; hvt 0.07), 1.35 x wider for the same drive (hvt gives 0.73 to 0.77 of it at 1.8 V)
XMU3N ub u VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ ub
XMU3P ub u VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* L1: transparent while u is low; m1 = oei, q1n = NAND(m1, rn) = NOT OE; reset (rn low): q1n = 1

XML1TN oei ub m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input gate, minimum
XML1TP oei u m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML1GPA q1n m1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NAND: the reset input
XML1GPB q1n rn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML1GNA q1n m1 ml1gx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML1GNB ml1gx rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML1FP1 ml1fp q1n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, on while u is high
XML1FP2 m1 ub ml1fp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML1FN2 m1 u ml1fn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML1FN1 ml1fn q1n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* L2: transparent while u is high; q2 = NOR(m2, r) = OE, sampled at u's rise; reset: q2 = 0

XML2TN q1n u m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input gate
XML2TP q1n ub m2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML2GPB ml2gx r VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NOR: the reset input
XML2GPA q2 m2 ml2gx VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML2GNA q2 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML2GNB q2 r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML2FP1 ml2fp q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, on while u is low
XML2FP2 m2 u ml2fp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML2FN2 m2 ub ml2fn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML2FN1 ml2fn q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* L3, the clock-gate latch: transparent while u is low; q3n = NAND(m3, rn) = NOT g; reset: q3n = 1

XML3TN q2 ub m3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input gate
XML3TP q2 u m3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML3GPA q3n m3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NAND: the reset input
XML3GPB q3n rn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML3GNA q3n m3 ml3gx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML3GNB ml3gx rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML3FP1 ml3fp q3n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, on while u is high
XML3FP2 m3 ub ml3fp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML3FN2 m3 u ml3fn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML3FN1 ml3fn q3n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* gates: CLK = NOR(ub, q3n) = u AND g; CNT = NOT NAND(u, q3n) = u AND NOT g; OEQ = g

XMGCPB mgcx q3n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ CLK gate, series PMOS 2 um: rise as fast as the fall (1 um put CLK duty 3.3 % under u's at ss_cold; 2 um: 0.8 %)
XMGCPA ck1 ub mgcx VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGCNA ck1 ub VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGCNB ck1 q3n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC1N ck2 ck1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ taper x4
XMC1P ck2 ck1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMC2N CLK ck2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ CLK driver, 100 fF (the clock tree's root): about 0.15 ns edges
XMC2P CLK ck2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ hvt: off in PD with the supply across it (pfet_01v8 leaks about 40 nA/um at ff, 85 C; hvt 0.07); w=10 (1.7 x the old 6 um): hvt gives 0.73 to 0.77 of the drive at 1.8 V, and the shortest CLK pulse in gateoff rose from 47.8 to 48.1 % at ss_cold

XMGIN OEQ q3n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ OEQ = g, 5 fF load
XMGIP OEQ q3n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGNPA cn1 u VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ CNT gate
XMGNPB cn1 q3n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGNNA cn1 u mgnx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGNNB mgnx q3n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1N CNT cn1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ CNT driver, 40 fF load
XMN1P CNT cn1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98   $ hvt: off in PD with the supply across it (pfet_01v8 leaks about 40 nA/um at ff, 85 C; hvt 0.07), 1.35 x wider for the same drive (hvt gives 0.73 to 0.77 of it at 1.8 V)
*
* clock-free close: x charges at once while OE is high and discharges through a poly resistor once OE
* is low. Delay = R C ln(VDD/Vth(XMD4)), with Vth a near-fixed share of VDD: set by R and C alone.
* The first cut's starve transistor (gate on VDD) gave 19.4 ns at ff_cold and 51 ns at ss_hot
* (notes/buf-clear-corners.md); res_high_po moves +/-15 % with its corner and 0.05 %/K.

XMD1 x oeb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ x to VDD at once when OE rises: 1.5 um charges 360 fF past the threshold in about 1 ns, so the reset lets go before the first ungated edge
XRD1 x xd1 VSS sky130_fd_pr__res_high_po_0p35 l=48   $ discharge resistor, two halves of about 49 kohm (97 kohm): sets the delay
XRD2 xd1 xd VSS sky130_fd_pr__res_high_po_0p35 l=48
XMD2 xd oeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ discharge enable at the bottom: Vgs = VDD, a few kohm against 97 kohm; no current while OE is high
XMDC VSS x VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=6 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ MOS capacitor, 42 um2, about 360 fF, in inversion down to XMD4's threshold: RC about 35 ns, oeq_fall about 25 ns
XMD4N xb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ threshold about 0.85 V
XMD4P xb x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD5N xs xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5P xs xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRPA r xs VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ r = (OE low for ~30 ns) OR PD
XMRPB r pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRNA r xs mrx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRNB mrx pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2N rn r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ rn = NOT r
XMR2P rn r VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
*
* estimated wire loads, 2 fF per internal net (architecture), removed when drawn

CW_pdb pdb VSS 2f
CW_pdi pdi VSS 2f
CW_oeb oeb VSS 2f
CW_oei oei VSS 2f
CW_d1 d1 VSS 2f
CW_ao ao VSS 2f
CW_sn sn VSS 2f
CW_sp sp VSS 2f
CW_u1 u1 VSS 2f
CW_u u VSS 2f
CW_ub ub VSS 2f
CW_m1 m1 VSS 2f
CW_q1n q1n VSS 2f
CW_m2 m2 VSS 2f
CW_q2 q2 VSS 2f
CW_m3 m3 VSS 2f
CW_q3n q3n VSS 2f
CW_ck1 ck1 VSS 2f
CW_ck2 ck2 VSS 2f
CW_cn1 cn1 VSS 2f
CW_x x VSS 2f
CW_xd xd VSS 2f
CW_xd1 xd1 VSS 2f
CW_xb xb VSS 2f
CW_xs xs VSS 2f
CW_r r VSS 2f
CW_rn rn VSS 2f
CW_ml1gx ml1gx VSS 2f
CW_ml1fp ml1fp VSS 2f
CW_ml1fn ml1fn VSS 2f
CW_ml2gx ml2gx VSS 2f
CW_ml2fp ml2fp VSS 2f
CW_ml2fn ml2fn VSS 2f
CW_ml3gx ml3gx VSS 2f
CW_ml3fp ml3fp VSS 2f
CW_ml3fn ml3fn VSS 2f
CW_mgcx mgcx VSS 2f
CW_mgnx mgnx VSS 2f
CW_mrx mrx VSS 2f
.ends raplock_buf
