* raplock_dac: 6-bit binary trim DAC, the ring's starve bias

* unit: a mirror device under two steering switches
* The current is steered to VBP or dumped to VDD, never switched off, so the mirror's drain never
* collapses and a code step puts no charge on NB.
* n: units in parallel. m = n on each device is n identical devices in parallel, and mult = n is
* the kit's mismatch of n devices (sigma over sqrt(n)), so one instance of n units is a bit's n
* units, nominal and in mismatch, at one device evaluation instead of n.
.subckt raplock_dac_unit D DUMP G S SW SWB VSS n=1
XMS D SW X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}   $ to VBP while the bit is 1
XMD DUMP SWB X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n} mult={n}   $ to VDD while it is 0
XMU X G S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={n} mult={n}   $ W/L 1/16 at 0.33 uA: strong inversion for matching, high output resistance
CX X VSS {2f*n}   $ 2 fF a unit
.ends raplock_dac_unit

.subckt raplock_dac VDD VSS PD IBIAS T0 T1 T2 T3 T4 T5 VBP VBN
* power-down inverters
XMPD_N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD_P PDB PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPI_N PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI_P PDI PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CPDB PDB VSS 2f
CPDI PDI VSS 2f

* bit selects, SWk = Tk and not PD, SWBk = not Tk or PD
* bit 0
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
CT0B T0B VSS 2f
CT0I T0I VSS 2f
CSW0 SW0 VSS 2f
CSWM0 SWM0 VSS 2f
CSWB0 SWB0 VSS 2f
CSWBM0 SWBM0 VSS 2f
* bit 1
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
CT1B T1B VSS 2f
CT1I T1I VSS 2f
CSW1 SW1 VSS 2f
CSWM1 SWM1 VSS 2f
CSWB1 SWB1 VSS 2f
CSWBM1 SWBM1 VSS 2f
* bit 2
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
CT2B T2B VSS 2f
CT2I T2I VSS 2f
CSW2 SW2 VSS 2f
CSWM2 SWM2 VSS 2f
CSWB2 SWB2 VSS 2f
CSWBM2 SWBM2 VSS 2f
* bit 3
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
CT3B T3B VSS 2f
CT3I T3I VSS 2f
CSW3 SW3 VSS 2f
CSWM3 SWM3 VSS 2f
CSWB3 SWB3 VSS 2f
CSWBM3 SWBM3 VSS 2f
* bit 4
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
CT4B T4B VSS 2f
CT4I T4I VSS 2f
CSW4 SW4 VSS 2f
CSWM4 SWM4 VSS 2f
CSWB4 SWB4 VSS 2f
CSWBM4 SWBM4 VSS 2f
* bit 5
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
CT5B T5B VSS 2f
CT5I T5I VSS 2f
CSW5 SW5 VSS 2f
CSWM5 SWM5 VSS 2f
CSWB5 SWB5 VSS 2f
CSWBM5 SWBM5 VSS 2f

* two-stage bias: IBIAS diode, x2 into PB, x4 into NB
XM1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ IBIAS diode: 10 uA at W/L 2, small: the pin comes up from its clamp in a few ns
XM2 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ x2: 20 uA into the PB diode
XP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ PB diode, 20 uA; regular vt: headroom for P2 at ss_cold (NB 0.78 V), l=1 keeps its leakage off in PD small
XP2 NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ x4: 80 uA into the NB diode; slews NB (several pF) by 0.65 V in about 30 ns
* NB diode
* It is 244 units' worth at l=2 rather than l=8, so its own gate adds 63 um2 to NB instead of
* 1012 um2. The l=2 diode against the l=8 units drifts over the corners as a common gain, which the
* search trims.
XMRS NB VDD NRX VSS sky130_fd_pr__nfet_01v8 w=102.48 l=0.15 ad=29.72 as=29.72 pd=205.54 ps=205.54   $ 244 unit switches' width in one, always on
XMRU NRX NB VSS VSS sky130_fd_pr__nfet_01v8 w=30.5 l=2 ad=8.845 as=8.845 pd=62.58 ps=62.58   $ 244 units' W/L (0.5/8 each) at l=2: 80 uA gives each unit 0.33 uA (a 28-unit reference's gain)
CNB NB VSS 2f
CPB PB VSS 2f
CNRX NRX VSS 2f
* bias clamps in power-down
XMCI IBIAS PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ IBIAS pin to VSS in PD: whatever the bench still feeds goes to VSS, not mirrored
XMCN NB PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ NB to VSS in PD: empties its several pF in a few ns
XMCP PB PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ PB to VDD in PD: P2 off; hvt, off leakage stays out of the mirror

* base, 113 units' worth: the trim keeps 10 LSB above 224 MHz at ff_hot with the shielded ring's phase load
* It is lumped because its mismatch is a common offset on every code, which the search trims.
XMBS VBP PDB NBX VSS sky130_fd_pr__nfet_01v8 w=47.46 l=0.15 ad=13.7634 as=13.7634 pd=95.5 ps=95.5   $ 113 unit switches in one
XMBD VDD PDI NBX VSS sky130_fd_pr__nfet_01v8 w=47.46 l=0.15 ad=13.7634 as=13.7634 pd=95.5 ps=95.5   $ 113 dump switches in one: the base's drain held up in PD
XMBU NBX NB VSS VSS sky130_fd_pr__nfet_01v8 w=56.5 l=8 ad=16.385 as=16.385 pd=113.58 ps=113.58   $ 113 units (w=0.5 l=8) in one
CNBX NBX VSS 2f
* the binary units, each bit's units as one instance
XT0 VBP VDD NB VSS SW0 SWB0 VSS raplock_dac_unit n=1   $ bit 0: 1 unit
XT1 VBP VDD NB VSS SW1 SWB1 VSS raplock_dac_unit n=2   $ bit 1: 2 units
XT2 VBP VDD NB VSS SW2 SWB2 VSS raplock_dac_unit n=4   $ bit 2: 4 units
XT3 VBP VDD NB VSS SW3 SWB3 VSS raplock_dac_unit n=8   $ bit 3: 8 units
XT4 VBP VDD NB VSS SW4 SWB4 VSS raplock_dac_unit n=16   $ bit 4: 16 units
XT5 VBP VDD NB VSS SW5 SWB5 VSS raplock_dac_unit n=32   $ bit 5: 32 units

* output diodes
* The ring's pfets carry I_dac / 1.5 and its nfets I_dac / 2.16, so a pfet stack gets 1.44 times
* the nfet current and each cell rises and falls in nearly the same time at tt.
XMVBP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=13.58 ps=13.58   $ VBP diode in two halves, the ring starve device's kind and length
XMVBP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=13.58 ps=13.58   $ 1.5 ring pfet starve devices in all; lvt for VSG about 0.95 V at ss_cold
XMMIR1 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.45 l=1 ad=1.2905 as=1.2905 pd=10.48 ps=10.48   $ copy into VBN, 0.74 of the VBP diode
XMMIR2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.45 l=1 ad=1.2905 as=1.2905 pd=10.48 ps=10.48   $ with the VBN diode, sets the ring's P/N current ratio
XMVBN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98   $ VBN diode, first half
XMVBN2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98   $ 1.6 ring nfet starve devices in all

* output clamps in power-down
XMPU VBP PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ VBP to VDD in PD; hvt: off leakage stays out of I_dac
XMPDN VBN PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ VBN to VSS in PD

.ends raplock_dac
