* codestep: how fast the ring's frequency follows a TRIM step (DR-17: SETTLE = 2 REF cycles, 62.5 ns).
* dac, ring, comb and buf wired as in cells/raplock.spice (its 2 fF estimates on the nets between blocks; the phase wires come with the ring's extraction); OE
* low so CNT runs; INJ_EN, PRE low and INJP/INJN held low (injection off, as raplock_std gives them
* with INJ_EN low). PD falls at 20 ns with code 31; TRIM then steps 31 -> 32 (the MSB carry),
* 32 -> 0 and 0 -> 63, each code held 400 ns. Figures: raplock/post.py (codestep): settle_ns per
* step and the worst, the final CNT frequency at codes 31, 32, 0, 63, the span and DNL at the carry,
* CNT's duty at codes 0 and 63, and the dac's own supply current at each code.
.param vdd=1.8
.param tpd=20n ts1=600n ts2=1000n ts3=1400n
* (the run ends at 1800 ns: each code held 400 ns; raplock/post.py finds the steps on T0..T5)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/raplock_dac.spice
.include cells/raplock_ring.spice
.include cells/raplock_comb.spice
.include cells/raplock_buf.spice

* supplies: the dac on its own source of the same voltage, so that its current reads alone
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
* IBIAS: 10 uA into the pin from the bench, 10 Mohm in parallel (architecture, ports table)
IBIAS vdd ibias dc 10u
RBIAS vdd ibias 10meg
* logic inputs as the logic's bridges give them: 0.2 ns edges through 200 ohm
VPD pds 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0)
RPD pds pd 200
VPRE pre 0 0
VINJ inj_en 0 0
VOE oe 0 0
* TRIM: 31 until ts1, 32 until ts2, 0 until ts3, then 63
VT0 t0s 0 pwl(0 {vdd} {ts1} {vdd} {ts1+0.2n} 0 {ts3} 0 {ts3+0.2n} {vdd})
VT1 t1s 0 pwl(0 {vdd} {ts1} {vdd} {ts1+0.2n} 0 {ts3} 0 {ts3+0.2n} {vdd})
VT2 t2s 0 pwl(0 {vdd} {ts1} {vdd} {ts1+0.2n} 0 {ts3} 0 {ts3+0.2n} {vdd})
VT3 t3s 0 pwl(0 {vdd} {ts1} {vdd} {ts1+0.2n} 0 {ts3} 0 {ts3+0.2n} {vdd})
VT4 t4s 0 pwl(0 {vdd} {ts1} {vdd} {ts1+0.2n} 0 {ts3} 0 {ts3+0.2n} {vdd})
VT5 t5s 0 pwl(0 0 {ts1} 0 {ts1+0.2n} {vdd} {ts2} {vdd} {ts2+0.2n} 0 {ts3} 0 {ts3+0.2n} {vdd})
RT0 t0s t0 200
RT1 t1s t1 200
RT2 t2s t2 200
RT3 t3s t3 200
RT4 t4s t4 200
RT5 t5s t5 200
* INJP/INJN: static low (raplock_std holds both low while INJ_EN is low)
RINJP injp 0 200
RINJN injn 0 200

* the four blocks, wired as in cells/raplock.spice
Xdac  vdda 0 pd ibias t0 t1 t2 t3 t4 t5 vbp vbn raplock_dac
Xring vdd 0 pd pre vbp vbn injp injn inj_en p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 raplock_ring
Xcomb vdd 0 pd p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 outp outn raplock_comb
Xbuf  vdd 0 pd oe outp outn clk cnt oeq raplock_buf
* estimated wire loads of cells/raplock.spice: 2 fF per net between blocks that is not drawn; the
* fourteen phase wires are drawn inside raplock_ring and come with its extraction (DR-18)
CwINJP injp 0 2f
CwINJN injn 0 2f
CwVBP vbp 0 2f
CwVBN vbn 0 2f
CwOUTP outp 0 2f
CwOUTN outn 0 2f
* outputs loaded as in the IP: CLK the clock tree's root, CNT the counters' clock pins and wire
CCLK clk 0 100f
CCNT cnt 0 40f
COEQ oeq 0 5f

.options reltol=1e-4
.save v(pd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6)
+ v(cnt) v(vbp) v(vbn) i(VDDA)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1n 1800n
let idac = -i(VDDA)
wrdata codestep.dat v(pd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(cnt) v(vbp) v(vbn) idac
.endc
.end
