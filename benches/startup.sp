* startup: the whole IP from PD falling at trim codes 0 and 63, then from all ring nodes equal
.param vdd=1.8
.param tref=31.25n
.param pd0=1 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/raplock_std.spice
.include cells/raplock_dac.spice
.include cells/raplock_ring.spice
.include cells/raplock_comb.spice
.include cells/raplock_buf.spice
.include cells/raplock.spice

* supplies
VDD vdd 0 {vdd}
VBS vbs 0 {vdd}
IBIAS vbs ibias dc 10u
RBIAS vbs ibias 10meg

* sources
VREF refsrc 0 pulse(0 {vdd} 5n 0.5n 0.5n {tref/2-0.5n} {tref})
RREF refsrc ref 500
VPD pds 0 pwl(0 {pd0*vdd} 20n {pd0*vdd} 20.2n 0)
RPD pds pd 200
RPRE pre 0 200
RINJ inj_en 0 200
ROE oe 0 200
VT0 t0s 0 {b0*vdd}
VT1 t1s 0 {b1*vdd}
VT2 t2s 0 {b2*vdd}
VT3 t3s 0 {b3*vdd}
VT4 t4s 0 {b4*vdd}
VT5 t5s 0 {b5*vdd}
RT0 t0s t0 200
RT1 t1s t1 200
RT2 t2s t2 200
RT3 t3s t3 200
RT4 t4s t4 200
RT5 t5s t5 200

* the all-equal start has no unique operating point (at ff_cold it was never found), so .ic holds
* every ring node at mid-supply for it; in the PD runs the preset overrides it within a nanosecond
.ic v(xdut.p0)={vdd/2} v(xdut.p1)={vdd/2} v(xdut.p2)={vdd/2} v(xdut.p3)={vdd/2} v(xdut.p4)={vdd/2}
+ v(xdut.p5)={vdd/2} v(xdut.p6)={vdd/2} v(xdut.n0)={vdd/2} v(xdut.n1)={vdd/2} v(xdut.n2)={vdd/2}
+ v(xdut.n3)={vdd/2} v(xdut.n4)={vdd/2} v(xdut.n5)={vdd/2} v(xdut.n6)={vdd/2}

* device
XDUT vdd 0 ibias ref pd pre inj_en oe t0 t1 t2 t3 t4 t5 clk cnt oeq raplock

* loads
CCLK clk 0 100f
CCNT cnt 0 40f
COEQ oeq 0 5f

.options reltol=1e-4 klu
.save v(pd) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.n0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* code 0, from the PD preset
tran 1n 420n
wrdata startup_code0.dat v(pd) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.n0)
* code 63, from the PD preset
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
reset
tran 1n 380n
wrdata startup_code63.dat v(pd) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.n0)
* code 32, PD low from the start: every ring node at the same operating point
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam pd0=0
reset
tran 1n 250n
wrdata startup_equal.dat v(pd) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.n0)
.endc
.end
