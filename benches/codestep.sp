* codestep: dac, ring, comb and buf through TRIM steps 31 -> 32 -> 0 -> 63, then code 63 with INJ_EN high
.param vdd=1.8
.param tpd=20n ts1=320n ts2=520n ts3=720n tinj=920n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/raplock_dac.spice
.include cells/raplock_ring.spice
.include cells/raplock_comb.spice
.include cells/raplock_buf.spice

* supplies: the dac on its own source, so that its current reads alone
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
IBIAS vdd ibias dc 10u
RBIAS vdd ibias 10meg

* logic inputs
VPD pds 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0)
RPD pds pd 200
RPRE pre 0 200
ROE oe 0 200
VINJ injs 0 pwl(0 0 {tinj} 0 {tinj+0.2n} {vdd})
RINJ injs inj_en 200
RINJP injp 0 200
RINJN injn 0 200

* trim: 31, 32, 0, 63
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

* blocks, wired as in cells/raplock.spice
Xdac  vdda 0 pd ibias t0 t1 t2 t3 t4 t5 vbp vbn raplock_dac
Xring vdd 0 pd pre vbp vbn injp injn inj_en p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 raplock_ring
Xcomb vdd 0 pd p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 outp outn raplock_comb
Xbuf  vdd 0 pd oe outp outn clk cnt oeq raplock_buf

* wire estimates between blocks; the phase wires come with the ring's extraction
CwINJP injp 0 2f
CwINJN injn 0 2f
CwVBP vbp 0 2f
CwVBN vbn 0 2f
CwOUTP outp 0 2f
CwOUTN outn 0 2f

* loads
CCLK clk 0 100f
CCNT cnt 0 40f
COEQ oeq 0 5f

.options reltol=1e-4 klu
.save v(pd) v(inj_en) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6)
+ v(cnt) i(VDDA)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1n 1100n
let idac = -i(VDDA)
wrdata codestep.dat v(pd) v(inj_en) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(cnt) idac
.endc
.end
