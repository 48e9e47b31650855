* ring_alone: raplock_ring at code 32, biased by raplock_dac, loaded by raplock_comb and raplock_buf
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/raplock_dac.spice
.include cells/raplock_ring.spice
.include cells/raplock_comb.spice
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
.save v(vdd) v(p0) v(n0)
.control
set num_threads=1
tran 50p 600n
let vh = 0.5*v(vdd)[0]
meas tran ta when v(p0)=$&vh rise=6
meas tran tb when v(p0)=$&vh rise=14
let f_mhz = 8e-6/(tb - ta)
echo "f_mhz = $&f_mhz"
.endc
.end
