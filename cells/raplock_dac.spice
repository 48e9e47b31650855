* raplock_dac: 6-bit trim DAC that sets the ring's starving current (bias contract)
*
*   I_dac(code) = 10 uA * (92 + code) / 28 at IBIAS = 10 uA   (32.9 / 44.3 / 55.4 uA at 0 / 32 / 63)
*   ring starve device current: pfet I_dac / 1.5 (the VBP diode is 1.5 pfet starve devices' worth),
*   nfet I_dac / 2.16 (the copy into VBN is 0.74 of the VBP diode, the VBN diode 1.6 nfet starve
*   devices), so a ring pfet carries 1.44 x the nfet's current: the pfet stack (starve, switching
*   pair, latch) is the slower one, and at this ratio each cell rises and falls in nearly the same time
*   at tt (1537 / 1653 ps, N-to-P skew 57 ps, in a scratch block deck of the whole top at the same
*   ratio with smaller diodes, free-running at 44.8 MHz; with the pfet at 0.8 x the nfet it was
*   2837 / 1580 ps and 630 ps), which the push-pull injection of cell 0 needs (notes/wake-spread.md
*   attempt 7). The ring then runs faster at the same pfet current, and the NB diode is 244 units'
*   worth (was 253, the old 29-unit reference's gain): the search chose code 26 at tt and the spans
*   keep at least 17.07 LSB each side of 224 MHz at the five corners (CI run of 4c1cb80, extracted ring)
* Two-stage bias (notes/pd-current.md, attempt 3): IBIAS feeds a small nfet diode (the IBIAS pin);
* it is mirrored x2 into a pfet diode (PB) and x4 from there, 80 uA, into the NB diode, 244 units'
* worth at l=2, whose gate line NB drives the 92-unit base and the 63 binary units (253 units
* gave each unit 80 uA / 253 = 0.32 uA, the old 29-unit diode's I_dac(code) at tt within 0.22% at every
* code, benches/blocks/dac_start.sp; now 244 units' worth, 3.6% more, as a 28-unit diode). The mirrors' errors and the NB
* diode's shorter length are a common gain on every code, which the search trims away. NB's
* several pF are charged by 80 uA and held by a diode of about 8x the old one's gm, so NB can be
* clamped to VSS in power-down and still comes back within 1 mV in about 60 ns (the old diode on
* IBIAS alone took 340 to 400 ns from VSS).
* The units (mirror nfet w=0.5 l=8) and the base sink their sum from the VBP diode (pfet_01v8_lvt,
* two of w=6 l=1, source VDD); a copy of it (two of w=4.45 l=1) feeds the VBN diode (nfet, two of
* w=3.2 l=2). The ring's starve devices are pfet_01v8_lvt w=8 l=1 and nfet w=4 l=2, at the diodes'
* lengths.
* Settling (notes/dac-settling.md): every binary unit steers its current, to VBP when its bit is 1
* and to VDD when it is 0, so no unit's drain ever collapses and the NB diode sees no change of
* channel charge at a code step (switching units off and on at the drain gave a 10 to 20 mV kick on
* NB that took 200 ns to settle); the VBP and VBN diodes' gm against the ring's starve gates then
* set the settling: code steps settle in 23.6 to 31.3 ns (codestep, CI run of 4c1cb80).
* PD high: NB and the IBIAS pin clamped to VSS, PB to VDD, so no unit, mirror or diode carries
* current (whatever still enters IBIAS, the bench's 10 Mohm, goes to VSS through the clamp); every
* unit and the base are also steered to VDD, VBP pulled to VDD, VBN to VSS.
* Logic inputs PD, T0..T5 each enter through the block's own inverter; logic pfets
* are hvt (pfet_01v8 leaks about 57 nA/um at ff, 85 C; hvt 0.1 nA/um).
* Ports: VDD VSS PD IBIAS T0 T1 T2 T3 T4 T5 VBP VBN

* ---- unit: mirror nfet w=0.5 l=8 under two steering switches nfet w=0.42 l=0.15 ----
* l=8: W/L = 1/16 at 0.33 uA runs the unit in strong inversion (low gm/Id, better current matching
* for its 4 um2); long l also keeps the output conductance small.
* SW (bit 1) takes the current to D (VBP), SWB (bit 0) to DUMP (VDD): the mirror device stays in
* saturation with its drain X near VBP or VDD - Vgs(switch), never at VSS. Both gates cross near
* mid-supply, where neither switch (source at X, about 1 V) conducts: break before make.
.subckt raplock_dac_unit D DUMP G S SW SWB VSS
XMS D SW X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD DUMP SWB X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU X G S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
CX X VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
.ends raplock_dac_unit

.subckt raplock_dac VDD VSS PD IBIAS T0 T1 T2 T3 T4 T5 VBP VBN
* ---- PD: input inverter, then a second inverter for the active-high copy ----
XMPD_N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD_P PDB PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPI_N PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI_P PDI PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CPDB PDB VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CPDI PDI VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn

* ---- T0..T5: input inverter (TkB), a second inverter (TkI = Tk), then
*      SWk = NOR(TkB, PDI) = Tk and not PD (to VBP), SWBk = NAND(TkI, PDB) = not Tk or PD (to VDD) ----
* NOR: parallel nfets 0.42, series hvt pfets 0.84; NAND: series nfets 0.84, parallel hvt pfets 0.84;
* SW5 and SWB5 each drive 32 switch gates (about 20 fF)
XMT0_N T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0_P T0B T0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI0_N T0I T0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0_P T0I T0B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS0_NA SW0 T0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0_NB SW0 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0_PA SWM0 PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS0_PB SW0 T0B SWM0 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD0_NA SWB0 T0I SWBM0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD0_NB SWBM0 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD0_PA SWB0 PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD0_PB SWB0 T0I VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CT0B T0B VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CT0I T0I VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSW0 SW0 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWM0 SWM0 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWB0 SWB0 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWBM0 SWBM0 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
XMT1_N T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1_P T1B T1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI1_N T1I T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1_P T1I T1B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1_NA SW1 T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1_NB SW1 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1_PA SWM1 PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1_PB SW1 T1B SWM1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1_NA SWB1 T1I SWBM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1_NB SWBM1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1_PA SWB1 PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1_PB SWB1 T1I VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CT1B T1B VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CT1I T1I VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSW1 SW1 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWM1 SWM1 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWB1 SWB1 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWBM1 SWBM1 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
XMT2_N T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2_P T2B T2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2_N T2I T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2_P T2I T2B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS2_NA SW2 T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2_NB SW2 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2_PA SWM2 PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS2_PB SW2 T2B SWM2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2_NA SWB2 T2I SWBM2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2_NB SWBM2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2_PA SWB2 PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2_PB SWB2 T2I VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CT2B T2B VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CT2I T2I VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSW2 SW2 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWM2 SWM2 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWB2 SWB2 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWBM2 SWBM2 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
XMT3_N T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3_P T3B T3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3_N T3I T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3_P T3I T3B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3_NA SW3 T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3_NB SW3 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3_PA SWM3 PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3_PB SW3 T3B SWM3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3_NA SWB3 T3I SWBM3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3_NB SWBM3 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3_PA SWB3 PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3_PB SWB3 T3I VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CT3B T3B VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CT3I T3I VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSW3 SW3 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWM3 SWM3 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWB3 SWB3 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWBM3 SWBM3 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
XMT4_N T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT4_P T4B T4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI4_N T4I T4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4_P T4I T4B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS4_NA SW4 T4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_NB SW4 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4_PA SWM4 PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS4_PB SW4 T4B SWM4 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD4_NA SWB4 T4I SWBM4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD4_NB SWBM4 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD4_PA SWB4 PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD4_PB SWB4 T4I VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CT4B T4B VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CT4I T4I VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSW4 SW4 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWM4 SWM4 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWB4 SWB4 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWBM4 SWBM4 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
XMT5_N T5B T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT5_P T5B T5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI5_N T5I T5B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5_P T5I T5B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS5_NA SW5 T5B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5_NB SW5 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5_PA SWM5 PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS5_PB SW5 T5B SWM5 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD5_NA SWB5 T5I SWBM5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD5_NB SWBM5 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD5_PA SWB5 PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD5_PB SWB5 T5I VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CT5B T5B VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CT5I T5I VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSW5 SW5 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWM5 SWM5 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWB5 SWB5 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CSWBM5 SWBM5 VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn

* ---- bias: IBIAS into a small diode, x2 into the PB diode, x4 into the NB diode ----
* Small devices on IBIAS and PB (a few tens of fF each), so both come up in a few ns from their
* clamps; the 80 uA into NB sets how fast the units' gate line slews and settles.
XM1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ IBIAS diode: 10 uA at W/L 2, small: the pin comes up from its clamp in a few ns
XM2 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ x2: 20 uA into the PB diode
XP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ PB diode, 20 uA; regular vt: headroom for P2 at ss_cold (NB 0.78 V), l=1 keeps its leakage off in PD small
XP2 NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ x4: 80 uA into the NB diode; slews NB (several pF) by 0.65 V in about 30 ns
* NB diode: 244 units' worth of W/L (244 x 0.5/8) at l=2, under a switch replica (244 unit switches'
* width, gate at VDD) like the units' drain path. 8 x 29 = 232 units would mirror IBIAS/29 to each
* unit if l=2 and l=8 matched; at tt the l=2 diode gave 8% more unit current than the old l=8 one
* (benches/blocks/dac_start.sp), so 253 put I_dac back on the old transfer; 244 gives 3.6% more,
* the gain of a 28-unit diode, for the ring of attempt 7 (see the header). l=2, not l=8: the
* diode's own gate adds 63 um2 to NB instead of 1012 um2. The ratio drifts over the corners (the
* l=2 diode against the l=8 units, and the l=1 mirrors' drain voltages): a common gain, trimmed.
XMRS NB VDD NRX VSS sky130_fd_pr__nfet_01v8 w=102.48 l=0.15 ad=29.72 as=29.72 pd=205.54 ps=205.54   $ 244 unit switches' width in one, always on
XMRU NRX NB VSS VSS sky130_fd_pr__nfet_01v8 w=30.5 l=2 ad=8.845 as=8.845 pd=62.58 ps=62.58   $ 244 units' W/L (0.5/8 each) at l=2: 80 uA gives each unit 0.33 uA (a 28-unit reference's gain)
CNB NB VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CPB PB VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CNRX NRX VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
* power-down clamps of the bias: no device carries current in PD. NB's clamp is the only path that
* empties the gate line quickly when PD rises (the sleep current 500 ns later).
XMCI IBIAS PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ IBIAS pin to VSS in PD: whatever the bench still feeds goes to VSS, not mirrored
XMCN NB PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ NB to VSS in PD: empties its several pF in a few ns
XMCP PB PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ PB to VDD in PD: P2 off; hvt, off leakage stays out of the mirror

* ---- base: 92 units' worth, to VBP unless PD, to VDD in PD ----
* Lumped like the reference: its mismatch is a common offset on every code, trimmed by the search.
XMBS VBP PDB NBX VSS sky130_fd_pr__nfet_01v8 w=38.64 l=0.15 ad=11.21 as=11.21 pd=77.86 ps=77.86   $ 92 unit switches in one
XMBD VDD PDI NBX VSS sky130_fd_pr__nfet_01v8 w=38.64 l=0.15 ad=11.21 as=11.21 pd=77.86 ps=77.86   $ 92 dump switches in one: the base's drain held up in PD
XMBU NBX NB VSS VSS sky130_fd_pr__nfet_01v8 w=46 l=8 ad=13.34 as=13.34 pd=92.58 ps=92.58   $ 92 units (w=0.5 l=8) in one
CNBX NBX VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
* ---- bit 0: 1 unit, steered by SW0 / SWB0 ----
XT0_00 VBP VDD NB VSS SW0 SWB0 VSS raplock_dac_unit
* ---- bit 1: 2 units, steered by SW1 / SWB1 ----
XT1_00 VBP VDD NB VSS SW1 SWB1 VSS raplock_dac_unit
XT1_01 VBP VDD NB VSS SW1 SWB1 VSS raplock_dac_unit
* ---- bit 2: 4 units, steered by SW2 / SWB2 ----
XT2_00 VBP VDD NB VSS SW2 SWB2 VSS raplock_dac_unit
XT2_01 VBP VDD NB VSS SW2 SWB2 VSS raplock_dac_unit
XT2_02 VBP VDD NB VSS SW2 SWB2 VSS raplock_dac_unit
XT2_03 VBP VDD NB VSS SW2 SWB2 VSS raplock_dac_unit
* ---- bit 3: 8 units, steered by SW3 / SWB3 ----
XT3_00 VBP VDD NB VSS SW3 SWB3 VSS raplock_dac_unit
XT3_01 VBP VDD NB VSS SW3 SWB3 VSS raplock_dac_unit
XT3_02 VBP VDD NB VSS SW3 SWB3 VSS raplock_dac_unit
XT3_03 VBP VDD NB VSS SW3 SWB3 VSS raplock_dac_unit
XT3_04 VBP VDD NB VSS SW3 SWB3 VSS raplock_dac_unit
XT3_05 VBP VDD NB VSS SW3 SWB3 VSS raplock_dac_unit
XT3_06 VBP VDD NB VSS SW3 SWB3 VSS raplock_dac_unit
XT3_07 VBP VDD NB VSS SW3 SWB3 VSS raplock_dac_unit
* ---- bit 4: 16 units, steered by SW4 / SWB4 ----
XT4_00 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_01 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_02 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_03 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_04 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_05 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_06 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_07 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_08 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_09 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_10 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_11 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_12 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_13 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_14 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
XT4_15 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit
* ---- bit 5: 32 units, steered by SW5 / SWB5 ----
XT5_00 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_01 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_02 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_03 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_04 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_05 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_06 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_07 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_08 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_09 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_10 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_11 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_12 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_13 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_14 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_15 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_16 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_17 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_18 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_19 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_20 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_21 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_22 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_23 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_24 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_25 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_26 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_27 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_28 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_29 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_30 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit
XT5_31 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit

* ---- output diodes (bias contract) ----
* The array's drains meet on VBP, the pfet diode's drain: the sum flows through it.
* The VBP diode is 1.5 ring pfet starve devices' worth (two of w=6 l=1 against the ring's w=8 l=1), so
* each ring pfet carries I_dac / 1.5; the copy into VBN is 0.74 of it (two of w=4.45), and the VBN diode
* 1.6 nfet starve devices (I_dac / 2.16 each). The ring's P/N ratio, 2 x 6.4 / 8.9 = 1.44, depends only
* on the copy and the VBN diode; the VBP diode's own size sets its gm against the ring's fourteen starve
* gates, the slowest bias pole (code_settle, benches/codestep.sp).
XMVBP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=13.58 ps=13.58   $ VBP diode, first half (two halves so each matches the ring's starve device in kind and length)
XMVBP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=13.58 ps=13.58   $ VBP diode, 1.5 ring pfet starve devices; lvt: VSG about 0.95 V at ss_cold
XMMIR1 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.45 l=1 ad=1.2905 as=1.2905 pd=10.48 ps=10.48   $ copy into VBN, first half: 0.74 of the VBP diode
XMMIR2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.45 l=1 ad=1.2905 as=1.2905 pd=10.48 ps=10.48   $ 0.74 copy of the sum into the VBN diode: with the VBN diode it sets the ring's P/N current ratio, 1.44 (notes/wake-spread.md attempt 7)
XMVBN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98   $ VBN diode, first half
XMVBN2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98   $ VBN diode: 1.6 ring nfet starve devices' worth (two of w=3.2 l=2), each ring nfet carries I_dac/2.16 (notes/wake-spread.md attempts 6 and 7)

* ---- power-down clamps ----
XMPU VBP PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ VBP to VDD in PD; hvt: off leakage stays out of I_dac
XMPDN VBN PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ VBN to VSS in PD

.ends raplock_dac
