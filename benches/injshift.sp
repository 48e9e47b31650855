* injshift: the ring's free-running frequency at code 32 when the injection pair is switched on
* (DR-10: at most 0.3% of the calibration residual). The whole top (std, dac, ring, comb, buf,
* cells/raplock.spice) with OE and PRE low and PD falling at 20 ns; REF held static through its 500 ohm.
* Run 1: INJ_EN low (the search's condition), REF low. Runs 2 and 3: INJ_EN high with REF held low,
* then high (the pair switched on, each level of the reference). Figures: raplock/post.py (injshift).
.param vdd=1.8
.param inj=0 reflev=0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/raplock_std.spice
.include cells/raplock_dac.spice
.include cells/raplock_ring.spice
.include cells/raplock_comb.spice
.include cells/raplock_buf.spice
.include cells/raplock.spice

VDD vdd 0 {vdd}
IBIAS vdd ibias dc 10u
RBIAS vdd ibias 10meg
VREF refsrc 0 {reflev*vdd}
RREF refsrc ref 500
* logic levels as the logic's bridges give them: 0.2 ns edges through 200 ohm
VPD pds 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
RPD pds pd 200
VPRE pre 0 0
VINJ injs 0 {inj*vdd}
RINJ injs inj_en 200
VOE oe 0 0
* code 32
VT5 t5s 0 {vdd}
RT5 t5s t5 200
RT0 t0 0 200
RT1 t1 0 200
RT2 t2 0 200
RT3 t3 0 200
RT4 t4 0 200
XDUT vdd 0 ibias ref pd pre inj_en oe t0 t1 t2 t3 t4 t5 clk cnt oeq raplock
CCLK clk 0 100f
CCNT cnt 0 40f
COEQ oeq 0 5f

.options reltol=1e-4
.save v(pd) v(cnt) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1n 800n
wrdata injshift_off.dat v(pd) v(cnt) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6)
alterparam inj=1
reset
tran 1n 800n
wrdata injshift_reflow.dat v(pd) v(cnt) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6)
alterparam reflev=1
reset
tran 1n 800n
wrdata injshift_refhigh.dat v(pd) v(cnt) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6)
.endc
.end
