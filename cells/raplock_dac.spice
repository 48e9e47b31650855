* raplock_dac: 6-bit trim DAC that sets the ring's starving current (bias contract)
*
*   I_dac(code) = IBIAS * (92 + code) / 124     (IBIAS = 10 uA: 7.42 / 10.0 / 12.50 uA at 0 / 32 / 63)
*
* IBIAS feeds 124 unit nfets connected as one diode (NB). 92 base units and
* 1+2+4+8+16+32 binary units, the same unit, each behind its own series switch,
* sink the sum from the VBP diode (pfet_01v8_lvt w=4 l=1, source VDD). A pfet_01v8_lvt w=4 l=1 on
* VBP mirrors the sum 1:1 into the VBN diode (nfet w=2 l=2, source VSS).
* The unit switches sit at the drains, so NB never moves with the code: a code
* step changes the current at once and only VBP, then VBN, settle (two poles).
* PD high: every switch open, VBP pulled to VDD, VBN to VSS; no supply current.
* IBIAS is the bench's current; it keeps flowing into the NB diode in PD if it is on.
* Logic inputs PD, T0..T5 each enter through the block's own inverter; logic pfets
* are hvt (pfet_01v8 leaks about 57 nA/um at ff, 85 C; hvt 0.1 nA/um).
* Ports: VDD VSS PD IBIAS T0 T1 T2 T3 T4 T5 VBP VBN

* ---- unit: mirror nfet w=0.5 l=8 under a series switch nfet w=0.42 l=0.15 ----
* l=8: W/L = 1/16 at 81 nA pushes the unit toward strong inversion (lower gm/Id,
* better current matching for its 4 um2); long l also keeps the output conductance
* small. (w=1 l=4, same area, was tried: 1.7% less current at code 63, less headroom.)
* The switch carries 81 nA and drops well under 1 mV; the same switch (always on)
* sits in every reference unit so that all units see the same drain path.
.subckt raplock_dac_unit D G S SW VSS
XMS D SW X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU X G S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends raplock_dac_unit

.subckt raplock_dac VDD VSS PD IBIAS T0 T1 T2 T3 T4 T5 VBP VBN
* ---- PD: input inverter, then a second inverter for the active-high copy ----
XMPD_N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD_P PDB PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPI_N PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI_P PDI PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CPDB PDB VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CPDI PDI VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn

* ---- T0..T5: input inverter (TkB), then SWk = NOR(TkB, PDI) = Tk and not PD ----
* NOR: parallel nfets 0.42, series hvt pfets 0.84; SW5 drives 32 switch gates (about 20 fF)
XMT0_N T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0_P T0B T0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS0_NA SW0 T0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0_NB SW0 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0_PA SWM0 PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS0_PB SW0 T0B SWM0 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CT0B T0B VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSW0 SW0 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWM0 SWM0 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
XMT1_N T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1_P T1B T1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1_NA SW1 T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1_NB SW1 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1_PA SWM1 PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1_PB SW1 T1B SWM1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CT1B T1B VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSW1 SW1 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWM1 SWM1 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
XMT2_N T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2_P T2B T2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS2_NA SW2 T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2_NB SW2 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2_PA SWM2 PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS2_PB SW2 T2B SWM2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CT2B T2B VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSW2 SW2 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWM2 SWM2 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
XMT3_N T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3_P T3B T3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3_NA SW3 T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3_NB SW3 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3_PA SWM3 PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3_PB SW3 T3B SWM3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CT3B T3B VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSW3 SW3 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWM3 SWM3 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
XMT4_N T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT4_P T4B T4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS4_NA SW4 T4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_NB SW4 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_PA SWM4 PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS4_PB SW4 T4B SWM4 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CT4B T4B VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSW4 SW4 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWM4 SWM4 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
XMT5_N T5B T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT5_P T5B T5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS5_NA SW5 T5B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5_NB SW5 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5_PA SWM5 PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS5_PB SW5 T5B SWM5 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CT5B T5B VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSW5 SW5 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWM5 SWM5 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn

* ---- reference: 124 units' worth as one diode on IBIAS (NB); switch always on ----
* Lumped into one device of 124 unit widths (same l, same drain path): its mismatch to the units
* is a common gain on every code, which the search trims away with the rest of the ring's spread;
* only the 63 binary units, below, must match one another (DNL), and they stay one by one.
* (279 separate units made the wake bench several times slower.)
XMRS IBIAS VDD NRX VSS sky130_fd_pr__nfet_01v8 w=52.08 l=0.15 ad=15.1 as=15.1 pd=104.74 ps=104.74   $ 124 unit switches in one, always on
XMRU NRX IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=62 l=8 ad=17.98 as=17.98 pd=124.58 ps=124.58   $ 124 units (w=0.5 l=8) in one
CNB IBIAS VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn

* ---- base: 92 units' worth, on unless PD ----
* Lumped like the reference: its mismatch is a common offset on every code, trimmed by the search.
XMBS VBP PDB NBX VSS sky130_fd_pr__nfet_01v8 w=38.64 l=0.15 ad=11.21 as=11.21 pd=77.86 ps=77.86   $ 92 unit switches in one
XMBU NBX IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=46 l=8 ad=13.34 as=13.34 pd=92.58 ps=92.58   $ 92 units (w=0.5 l=8) in one
* ---- bit 0: 1 unit, switched by SW0 ----
XT0_00 VBP IBIAS VSS SW0 VSS raplock_dac_unit
* ---- bit 1: 2 units, switched by SW1 ----
XT1_00 VBP IBIAS VSS SW1 VSS raplock_dac_unit
XT1_01 VBP IBIAS VSS SW1 VSS raplock_dac_unit
* ---- bit 2: 4 units, switched by SW2 ----
XT2_00 VBP IBIAS VSS SW2 VSS raplock_dac_unit
XT2_01 VBP IBIAS VSS SW2 VSS raplock_dac_unit
XT2_02 VBP IBIAS VSS SW2 VSS raplock_dac_unit
XT2_03 VBP IBIAS VSS SW2 VSS raplock_dac_unit
* ---- bit 3: 8 units, switched by SW3 ----
XT3_00 VBP IBIAS VSS SW3 VSS raplock_dac_unit
XT3_01 VBP IBIAS VSS SW3 VSS raplock_dac_unit
XT3_02 VBP IBIAS VSS SW3 VSS raplock_dac_unit
XT3_03 VBP IBIAS VSS SW3 VSS raplock_dac_unit
XT3_04 VBP IBIAS VSS SW3 VSS raplock_dac_unit
XT3_05 VBP IBIAS VSS SW3 VSS raplock_dac_unit
XT3_06 VBP IBIAS VSS SW3 VSS raplock_dac_unit
XT3_07 VBP IBIAS VSS SW3 VSS raplock_dac_unit
* ---- bit 4: 16 units, switched by SW4 ----
XT4_00 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_01 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_02 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_03 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_04 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_05 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_06 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_07 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_08 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_09 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_10 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_11 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_12 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_13 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_14 VBP IBIAS VSS SW4 VSS raplock_dac_unit
XT4_15 VBP IBIAS VSS SW4 VSS raplock_dac_unit
* ---- bit 5: 32 units, switched by SW5 ----
XT5_00 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_01 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_02 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_03 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_04 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_05 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_06 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_07 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_08 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_09 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_10 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_11 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_12 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_13 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_14 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_15 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_16 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_17 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_18 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_19 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_20 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_21 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_22 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_23 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_24 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_25 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_26 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_27 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_28 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_29 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_30 VBP IBIAS VSS SW5 VSS raplock_dac_unit
XT5_31 VBP IBIAS VSS SW5 VSS raplock_dac_unit

* ---- output diodes (bias contract) ----
* The array's drains meet on VBP, the pfet diode's drain: the sum flows through it.
XMVBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ VBP diode per the bias contract: lvt w=4 l=1 needs VSG 0.95 V at 12.5 uA, ss_cold (w=2 l=2 regular: 1.66 V, more than the supply)
XMMIR VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1:1 copy of the sum into the VBN diode, the same device as the diode
XMVBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ VBN diode, w=2 l=2 per the bias contract

* ---- power-down clamps ----
XMPU VBP PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ VBP to VDD in PD; hvt: off leakage stays out of I_dac
XMPDN VBN PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ VBN to VSS in PD

.ends raplock_dac
