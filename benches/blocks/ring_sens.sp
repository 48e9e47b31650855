* ring_sens: the ring cell's delay sensitivity to each device group's threshold, for the variance budget (DR-26)
* raplock_ring free-running at code 32, biased by raplock_dac, loaded by raplock_comb and raplock_buf,
* as benches/ring_alone.sp, from their netlists at tt, 27 C. `python3 -m raplock.variance` writes the
* ring and combiner into build/variance with a DC source in series with the gate of each device of
* the budget (+DV weakens it: |Vt| up) and runs this deck from the repository's root:
*   nom  nothing moved
*   sp   every starve pfet of the seven cells      sn   every starve nfet
*   mp   every switching pfet                      mn   every switching nfet
*   lp   every latch pfet                          ln   every latch nfet
*   csw  the combiner's switch on A3 alone         cu   the combiner's current unit under it
* Each run writes P0, N0, OUTP and OUTN from 0 to 420 ns (PD falls at 20 ns; the figures are read
* after 180 ns, about nine ring periods).
.param vdd=1.8
.param dv_sp=0 dv_sn=0 dv_mp=0 dv_mn=0 dv_lp=0 dv_ln=0 dv_csw=0 dv_cu=0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/raplock_dac.spice
.include build/variance/raplock_ring_sens.spice
.include build/variance/raplock_comb_sens.spice
.include cells/raplock_buf.spice

VDD vdd 0 {vdd}
VBS vbs 0 {vdd}
IBIAS vbs ibias dc 10u
RBIAS vbs ibias 10meg
VPD pds 0 PWL(0 {vdd} 20n {vdd} 20.4n 0)
RPD pds pd 200
VPRE pres 0 0
RPRE pres pre 200
VEN ens 0 0
REN ens injen 200
VINJ injs 0 0
RIP injs injp 500
RIN injs injn 500
* code 32: TRIM = 100000
VT0 t0s 0 0
VT5 t5s 0 {vdd}
RT0 t0s t0 200
RT1 t0s t1 200
RT2 t0s t2 200
RT3 t0s t3 200
RT4 t0s t4 200
RT5 t5s t5 200
VOE oes 0 0
ROE oes oe 200

XD vdd 0 pd ibias t0 t1 t2 t3 t4 t5 vbp vbn raplock_dac
XR vdd 0 pd pre vbp vbn injp injn injen p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 raplock_ring
XC vdd 0 pd p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 outp outn raplock_comb
XB vdd 0 pd oe outp outn clk cnt oeq raplock_buf
CLCLK clk 0 100f
CLCNT cnt 0 40f
CLOEQ oeq 0 5f

.options reltol=1e-4
.save v(p0) v(n0) v(outp) v(outn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 420n
wrdata build/variance/sens_nom.dat v(p0) v(n0) v(outp) v(outn)
alterparam dv_sp=0.01
reset
tran 20p 420n
wrdata build/variance/sens_sp.dat v(p0) v(n0) v(outp) v(outn)
alterparam dv_sp=0
alterparam dv_sn=0.01
reset
tran 20p 420n
wrdata build/variance/sens_sn.dat v(p0) v(n0) v(outp) v(outn)
alterparam dv_sn=0
alterparam dv_mp=0.01
reset
tran 20p 420n
wrdata build/variance/sens_mp.dat v(p0) v(n0) v(outp) v(outn)
alterparam dv_mp=0
alterparam dv_mn=0.01
reset
tran 20p 420n
wrdata build/variance/sens_mn.dat v(p0) v(n0) v(outp) v(outn)
alterparam dv_mn=0
alterparam dv_lp=0.01
reset
tran 20p 420n
wrdata build/variance/sens_lp.dat v(p0) v(n0) v(outp) v(outn)
alterparam dv_lp=0
alterparam dv_ln=0.01
reset
tran 20p 420n
wrdata build/variance/sens_ln.dat v(p0) v(n0) v(outp) v(outn)
alterparam dv_ln=0
alterparam dv_csw=0.01
reset
tran 20p 420n
wrdata build/variance/sens_csw.dat v(p0) v(n0) v(outp) v(outn)
alterparam dv_csw=0
alterparam dv_cu=0.01
reset
tran 20p 420n
wrdata build/variance/sens_cu.dat v(p0) v(n0) v(outp) v(outn)
.endc
.end
