* raplock_std: REF to the injection pair INJP and INJN, gated by INJ_EN
* Both outputs come from node A, INJP through an inverter and INJN through a transmission gate of
* the same delay. Each drives cell 0's injection gate (nfet w=0.42 l=0.5) and one pull-up gate
* inverter in raplock_ring, the ring's drawn wiring (10 fF on INJP, 12 fF on INJN, 2.7 fF of it between
* the two) and 2 fF of wire between the blocks.
.subckt raplock_std VDD VSS INJ_EN REF INJP INJN

* input inverter
XMEN_N ENB INJ_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN_P ENB INJ_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* REF gate, B = NOR(REF, ENB)
XMB_NR B REF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_NE B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_PE BM ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ at VDD: REF toggles only BM while off; hvt for leakage
XMB_PR B REF BM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4 x: switching point near vdd/2 sets REF's duty

* sharpening buffer to A
XMC_N C B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC_P C B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA_N A C VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA_P A C VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ hvt: off while disabled; 8 um so A rises as fast as it falls

* INJP = NOR(A, ENB)
* ENB holds INJP low while disabled, as A holds INJN, so the ring's injection devices are off and
* cell 0 is loaded as cells 1..6 while the search runs.
XMP_N INJP A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_P INJP A XP VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78   $ 2.6 x the nfet: rise matched to INJN's
XMP_PE XP ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 4 x XMP_P, so the series pair barely slows the rise; hvt for leakage
XMP_NE INJP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INJN, transmission gate always on
XMN_N A VDD INJN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum: its delay with A's buffer matches the inverter's
XMN_P A VSS INJN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries the rise, where the nfet fades

* estimated wire loads, removed when drawn
CENB ENB VSS 2f
CB B VSS 2f
CBM BM VSS 2f
CC C VSS 2f
CA A VSS 2f
CXP XP VSS 2f
.ends raplock_std
