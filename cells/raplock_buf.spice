* raplock_buf: combiner output to a rail-to-rail clock, and the integrated clock gate
*
* 1. Self-biased complementary differential amplifier (after Bazes: NMOS and PMOS pairs on the same
*    inputs, both tails biased by the amplifier's own left drain vb). It needs no bias pin, takes the
*    combiner's common mode near 1 V and gives an almost rail-to-rail ao; two inverters give the
*    ungated clock u (and ub).
* 2. OE passes L1 (transparent u low) and L2 (transparent u high): a flip-flop on u's rise against
*    metastability. L3, the clock-gate latch, is transparent while u is low, so its output g only
*    changes while u is low: CLK = u AND g, CNT = u AND NOT g have no runt pulse.
* 3. Clock-free closing: node x follows OE up at once (PMOS) and falls slowly (a long, starved NMOS
*    into a MOS capacitor); about 30 ns after OE falls, x passes the inverter threshold and the reset
*    r clears L1..L3, so OEQ falls even with the clock stopped. The normal close takes at most about
*    3 ungated cycles (13.4 ns), so with the clock running the reset only clears latches already clear.
* 4. PD: amplifier tails open, vb and ao to VSS (u low), latches reset: CLK, CNT, OEQ low; no static current.
* Figures (tt, benches/blocks/comb.sp): CLK 224 MHz, duty 49 %, first pulse 49 %, 68.5 uA with CLK
* running into 100 fF (40 uA of it is C V f of that load), 36 uA with OE low (CNT running); clear
* 32.6 ns after OE falls with the clock stopped.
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
* self-biased differential amplifier; ao follows OUTP. l=0.3 on the tails keeps the standing
* current near 25 uA at a 1 V input common mode.

XMA1 vb OUTP sn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ NMOS pair
XMA2 ao OUTN sn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3 vb OUTP sp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ PMOS pair, 2x for equal strength
XMA4 ao OUTN sp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA5 sn vb sn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ NMOS tail, gate on vb (self-bias)
XMA6 sp vb sp2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ PMOS tail, gate on vb
XMA7 sn2 pdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ PD series switch
XMA8 sp2 pdi VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ PD series switch
XMA9 ao pdi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ PD: ao low, so u low
XMA10 vb pdi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ PD: vb low with ao, so the pair carries no current from a pull-up
*
* ungated clock u and its complement ub (each drives the latches' clocks, about 10 fF)

XMU1N u1 ao VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98   $ restores ao to the rails; n 0.7 against p 0.84 lowers the threshold: CLK duty to 50%
XMU1P u1 ao VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU2N u u1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ u, ungated clock
XMU2P u u1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

XMGCPB mgcx q3n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ CLK gate, series PMOS 1 um
XMGCPA ck1 ub mgcx VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGCNA ck1 ub VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGCNB ck1 q3n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC1N ck2 ck1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ taper x4
XMC1P ck2 ck1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMC2N CLK ck2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ CLK driver, 100 fF (the clock tree's root): about 0.15 ns edges
XMC2P CLK ck2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

XMGIN OEQ q3n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ OEQ = g, 5 fF load
XMGIP OEQ q3n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGNPA cn1 u VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ CNT gate
XMGNPB cn1 q3n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGNNA cn1 u mgnx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGNNB mgnx q3n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1N CNT cn1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ CNT driver, 40 fF load
XMN1P CNT cn1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* clock-free close: x charges at once while OE is high and discharges through about 2.7 uA once OE is low

XMD1 x oeb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ x to VDD at once when OE rises
XMD2 x oeb xd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ discharge enable when OE is low
XMD3A xd VDD xd1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ starve: four l=5 in series (l=20 in one falls in a bin with Pclm < 0 at ss -40 C), about 2.7 uA, sets the delay
XMD3B xd1 VDD xd2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3C xd2 VDD xd3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3D xd3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDC VSS x VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=4 ad=1.015 as=1.015 pd=7.58 ps=7.58   $ MOS capacitor, 14 um2, about 130 fF: sets oeq_fall near 30 ns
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
CW_vb vb VSS 2f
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
CW_xd2 xd2 VSS 2f
CW_xd3 xd3 VSS 2f
CW_xb xb VSS 2f
CW_xs xs VSS 2f
CW_r r VSS 2f
CW_rn rn VSS 2f
.ends raplock_buf
