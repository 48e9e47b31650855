* raplock_std: REF to the injection pair INJP and INJN, gated by INJ_EN
* INJP and INJN come from identical NORs, each into cell 0 of raplock_ring (an injection gate, a
* pull-up gate inverter and 10 to 12 fF of drawn wiring, 2.7 fF of it between the two). At each edge
* the pre-stage NORs switch the opposite way to the outputs, so their rise and fall imbalance offsets
* the outputs' one as the corner moves it.
.subckt raplock_std VDD VSS INJ_EN REF INJP INJN

* input inverter
XMEN_N ENB INJ_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum: drives only the enable gates
XMEN_P ENB INJ_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2 x the nfet for equal edges

* REF gate, B = NOR(REF, ENB)
XMB_NR B REF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 um: REF edge into the split
XMB_NE B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds B low while disabled
XMB_PE BM ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ at VDD: REF toggles only BM while off; hvt for leakage
XMB_PR B REF BM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4 x: switching point near vdd/2 sets REF's duty

* split
XMC_N C B VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78   $ 3.1 um: drives both chains (T gate and X NOR)
XMC_P C B VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98   $ 4.2 um: C's rise drives both chains
XMT_N C VDD T VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ trims INJP's fall against INJN's rise
XMT_P C VSS T VDD sky130_fd_pr__pfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1   $ with XMT_N an always-on gate in place of X's inversion: INJP = C, INJN = NOT C

* X = NOR(C, ENB)
XMX_N X C VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98   $ trims INJN's fall against INJP's rise
XMX_NE X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum: holds X low while disabled
XMX_P X C XX VDD sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78   $ 4.6 um: X's rise through two series pfets
XMX_PE XX ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=17.3 l=0.15 ad=5.017 as=5.017 pd=35.18 ps=35.18   $ hvt enable in series, 3.8 x XMX_P so the pair barely slows X

* pre-stage, A = NOR(T, ENB) and D = NOR(X, ENB)
XMA_N A T VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ 1.68 um: same as XMD_N, the two pre-stages identical
XMA_NE A ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum: holds A low while disabled
XMA_P A T XA VDD sky130_fd_pr__pfet_01v8 w=3.33 l=0.15 ad=0.9657 as=0.9657 pd=7.24 ps=7.24   $ 2 x the nfet against the outputs' 2.6 x: this imbalance offsets theirs
XMA_PE XA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58   $ hvt enable in series, 3.8 x XMA_P; off with the supply across it while disabled
XMD_N D X VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ identical to XMA_N
XMD_NE D ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ identical to XMA_NE
XMD_P D X XD VDD sky130_fd_pr__pfet_01v8 w=3.33 l=0.15 ad=0.9657 as=0.9657 pd=7.24 ps=7.24   $ identical to XMA_P
XMD_PE XD ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58   $ identical to XMA_PE

* outputs, INJP = NOR(A, ENB) and INJN = NOR(D, ENB)
* ENB holds both low while disabled, so the ring's injection devices are off and cell 0 is loaded
* as cells 1..6 while the search runs.
XMP_N INJP A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4 um: a faster edge leaves less of the corner's rise and fall imbalance
XMP_NE INJP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum: holds INJP low while disabled (injection devices off)
XMP_P INJP A XP VDD sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38   $ 2.6 x the nfet (series pair), against the pre-stage's 2 x: the two imbalances offset
XMP_PE XP ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ 4 x XMP_P, so the series pair barely slows the rise; hvt for leakage
XMN_N INJN D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ identical to XMP_N: INJN drives its own copy of the same load
XMN_NE INJN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ identical to XMP_NE
XMN_P INJN D XN VDD sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38   $ identical to XMP_P
XMN_PE XN ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ identical to XMP_PE

* estimated wire loads, removed when drawn
CENB ENB VSS 2f
CB B VSS 2f
CBM BM VSS 2f
CC C VSS 2f
CT T VSS 2f
CX X VSS 2f
CXX XX VSS 2f
CA A VSS 2f
CXA XA VSS 2f
CD D VSS 2f
CXD XD VSS 2f
CXP XP VSS 2f
CXN XN VSS 2f
.ends raplock_std
