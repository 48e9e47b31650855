* raplock comb + buf power-down bench, ff_hot (ff, 1.98 V, 85 C): supply current with PD high, from a transient
*
* Same stimulus as comb.sp (phases keep running at 32 MHz: harsher than the ring's static preset).
* OE rises at 50 ns, falls at 150 ns (the gate closes), PD rises at 200 ns; the current is averaged
* over 400..700 ns, and CLK, CNT, OEQ must stay low, OUTP and OUTN at VDD.
* tran's step argument (50 ps) is also ngspice's default cap on the time step.
*
.param vdd=1.98
.param fph=32e6 tlin=1.25n np=1000
.param tp={1/fph} tu={1/fph/14}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.options reltol=1e-4
.include cells/raplock_comb.spice
.include cells/raplock_buf.spice

VDD vdd 0 {vdd}
VIC vdd vddc 0          $ ammeter: combiner
VIB vdd vddb 0          $ ammeter: buffer and clock gate

* ring phases: delay (8 i mod 14) T/14 -> 0, 8, 2, 10, 4, 12, 6 units for i = 0..6
VP0 p0s 0 PULSE(0 {vdd} {0*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VP1 p1s 0 PULSE(0 {vdd} {8*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VP2 p2s 0 PULSE(0 {vdd} {2*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VP3 p3s 0 PULSE(0 {vdd} {10*tu} {tlin} {tlin} {tp/2-tlin} {tp} {np})
VP4 p4s 0 PULSE(0 {vdd} {4*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VP5 p5s 0 PULSE(0 {vdd} {12*tu} {tlin} {tlin} {tp/2-tlin} {tp} {np})
VP6 p6s 0 PULSE(0 {vdd} {6*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VN0 n0s 0 PULSE({vdd} 0 {0*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VN1 n1s 0 PULSE({vdd} 0 {8*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VN2 n2s 0 PULSE({vdd} 0 {2*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VN3 n3s 0 PULSE({vdd} 0 {10*tu} {tlin} {tlin} {tp/2-tlin} {tp} {np})
VN4 n4s 0 PULSE({vdd} 0 {4*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VN5 n5s 0 PULSE({vdd} 0 {12*tu} {tlin} {tlin} {tp/2-tlin} {tp} {np})
VN6 n6s 0 PULSE({vdd} 0 {6*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
RP0 p0s p0 100
RP1 p1s p1 100
RP2 p2s p2 100
RP3 p3s p3 100
RP4 p4s p4 100
RP5 p5s p5 100
RP6 p6s p6 100
RN0 n0s n0 100
RN1 n1s n1 100
RN2 n2s n2 100
RN3 n3s n3 100
RN4 n4s n4 100
RN5 n5s n5 100
RN6 n6s n6 100
CP0 p0 0 10f
CP1 p1 0 10f
CP2 p2 0 10f
CP3 p3 0 10f
CP4 p4 0 10f
CP5 p5 0 10f
CP6 p6 0 10f
CN0 n0 0 10f
CN1 n1 0 10f
CN2 n2 0 10f
CN3 n3 0 10f
CN4 n4 0 10f
CN5 n5 0 10f
CN6 n6 0 10f

* logic inputs through the bridges' 200 ohm, 0.4 ns edges
VPD pds 0 PWL(0 0 200n 0 200.4n {vdd})
RPD pds pd 200
VOE oes 0 PWL(0 0 50n 0 50.4n {vdd} 150n {vdd} 150.4n 0)
ROE oes oe 200

XC vddc 0 pd p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 outp outn raplock_comb
XB vddb 0 pd oe outp outn clk cnt oeq raplock_buf
CLCLK clk 0 100f
CLCNT cnt 0 40f
CLOEQ oeq 0 5f

.save v(vdd) v(clk) v(cnt) v(oeq) v(outp) v(outn) i(VIC) i(VIB)

.control
set num_threads=1
set measoutfile=/dev/null
tran 50p 700n
meas tran ic avg i(VIC) from=400n to=700n
meas tran ib avg i(VIB) from=400n to=700n
meas tran clkmax max v(clk) from=400n to=700n
meas tran cntmax max v(cnt) from=400n to=700n
meas tran oeqmax max v(oeq) from=400n to=700n
meas tran opmin min v(outp) from=400n to=700n
meas tran onmin min v(outn) from=400n to=700n
let pd_comb_current_ua = 1e6*ic
let pd_buf_current_ua = 1e6*ib
let pd_current_ua = 1e6*(ic + ib)
echo "pd_current_ua = $&pd_current_ua"
echo "pd_comb_current_ua = $&pd_comb_current_ua"
echo "pd_buf_current_ua = $&pd_buf_current_ua"
echo "pd_clk_max_v = $&clkmax"
echo "pd_cnt_max_v = $&cntmax"
echo "pd_oeq_max_v = $&oeqmax"
echo "pd_outp_min_v = $&opmin"
echo "pd_outn_min_v = $&onmin"
.endc
.end
