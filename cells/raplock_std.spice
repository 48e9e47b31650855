* raplock_std: single-to-differential reference converter
*
* REF -> NOR2(REF, ENB) -> B -> two inverters (sharpen) -> A (= not REF while INJ_EN is high)
*   A -> inverter            -> INJP (in phase with REF)
*   A -> transmission gate   -> INJN (complement of REF), always on
* Both phases come from the one node A, so both see the same input edge; the
* transmission gate is sized so that its RC delay (buffer + gate into the load)
* equals the inverter's delay at both edges: skew <= 10 ps at the injection gates.
* INJ_EN low: ENB high holds B low, so A = VSS and INJN = VSS, and ENB holds INJP at VSS:
* both static low while REF runs, so the ring's injection devices are off.
* Load assumed on each output: one nfet_01v8 w=2 l=0.15 gate plus 2 fF of wire.
* Ports: VDD VSS INJ_EN REF INJP INJN
.subckt raplock_std VDD VSS INJ_EN REF INJP INJN

* input inverter on INJ_EN (the block's own; the logic drives only this gate)
XMEN_N ENB INJ_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN_P ENB INJ_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CENB ENB VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn

* NOR2(REF, ENB) -> B: the gate on REF. The enable pfet sits at VDD, so when it is
* off REF toggles only a floating inner node (no supply current); hvt for leakage.
* pfets 4x the nfets: two in series and about half the mobility; this puts the
* switching point near vdd/2, which sets REF's duty as the ring sees it.
XMB_NR B REF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_NE B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB_PE BM ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB_PR B REF BM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CB B VSS 2f    $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
CBM BM VSS 2f  $ estimated wire load, 2 fF per internal net (architecture), removed when drawn

* buffer: REF's 0.5 ns edge leaves B at about 0.1 ns; two inverters (fan-out 2)
* bring A to a few tens of ps, so the split below sees a sharp, load-free edge.
* A is low while INJ_EN is low, so its pfet is hvt (pfet_01v8 leaks about 57 nA/um
* at ff, 85 C; hvt 0.1 nA/um), 8 um so that A still rises as fast as it falls.
XMC_N C B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC_P C B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CC C VSS 2f    $ estimated wire load, 2 fF per internal net (architecture), removed when drawn
XMA_N A C VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA_P A C VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
CA A VSS 2f    $ estimated wire load, 2 fF per internal net (architecture), removed when drawn

* INJP: NOR(A, ENB), an inverter on A while enabled, pfet 2.6x nfet (equal rise and fall into
* about 6 fF). While INJ_EN is low, ENB holds INJP low, as INJN is (A = VSS): the ring's
* injection devices are then off, so cell 0 carries the same load as cells 1..6 while the search
* measures the free-running frequency (INJP held high put the injection device's inner node on P0:
* 0.66% slower, notes/wake-spread.md).
XMP_N INJP A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_P INJP A XP VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* enable pfet in series at VDD: about 4x the A pfet, so INJP still rises with INJN (skew 6.2 ps
* rising, 7.2 ps falling, benches/blocks/std.sp at tt; the A pfet went from 2 to 2.6 um); hvt, because it is off with
* the supply across it while disabled (leakage at ff, 85 C)
XMP_PE XP ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* hold-off pull-down while disabled, minimum
XMP_NE INJP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CXP XP VSS 2f   $ estimated wire load, 2 fF per internal net (architecture), removed when drawn

* INJN: transmission gate, always on. Its delay (A's buffer in series with the
* gate) equals the inverter's: nfet at the minimum width carries the falling
* edge, the 2 um pfet the rising one (the nfet fades near VDD).
XMN_N A VDD INJN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_P A VSS INJN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends raplock_std
