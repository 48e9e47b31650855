* pd: raplock powered down, bench bias off, REF running
.param vdd=1.8
.param tref=31.25n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/raplock_std.spice
.include cells/raplock_dac.spice
.include cells/raplock_ring.spice
.include cells/raplock_comb.spice
.include cells/raplock_buf.spice
.include cells/raplock.spice

VDD vdd 0 {vdd}
VBS vbs 0 {vdd}
IBIAS vbs ibias dc 0
RBIAS vbs ibias 10meg
VREF refsrc 0 pulse(0 {vdd} 5n 0.5n 0.5n {tref/2-0.5n} {tref})
RREF refsrc ref 500
VPD pd 0 {vdd}
VPRE pre 0 0
VINJ inj_en 0 0
VOE oe 0 0
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 {vdd}
XDUT vdd 0 ibias ref pd pre inj_en oe t0 t1 t2 t3 t4 t5 clk cnt oeq raplock
CCLK clk 0 100f
CCNT cnt 0 40f
COEQ oeq 0 5f

.options reltol=1e-4 klu
.tran 1n 2u
.control
set num_threads=1
run
meas tran ivdd_avg avg i(vdd) from=1u to=2u
let off_current_ua = abs(ivdd_avg) * 1e6
echo "off_current_ua = $&off_current_ua"
meas tran vclk_max max v(clk) from=1u to=2u
meas tran vcnt_max max v(cnt) from=1u to=2u
.endc
.end
