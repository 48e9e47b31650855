* comb_alone: raplock_comb driven at the top of the search, loaded by raplock_buf
.param vdd=1.8
.param fph=43.2e6 tlin=1.25n np=1000
.param tp={1/fph} tu={1/fph/14}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/raplock_comb.spice
.include cells/raplock_buf.spice

VDD vdd 0 {vdd}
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
RP0 p0s p0 1k
RP1 p1s p1 1k
RP2 p2s p2 1k
RP3 p3s p3 1k
RP4 p4s p4 1k
RP5 p5s p5 1k
RP6 p6s p6 1k
RN0 n0s n0 1k
RN1 n1s n1 1k
RN2 n2s n2 1k
RN3 n3s n3 1k
RN4 n4s n4 1k
RN5 n5s n5 1k
RN6 n6s n6 1k
* logic inputs (PD low, OE low) through the bridges' 200 ohm
VPD pds 0 0
RPD pds pd 200
VOE oes 0 0
ROE oes oe 200

XC vdd 0 pd p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 outp outn raplock_comb
XB vdd 0 pd oe outp outn clk cnt oeq raplock_buf
CLCLK clk 0 100f
CLCNT cnt 0 40f
CLOEQ oeq 0 5f

.options reltol=1e-4
.save v(outp) v(outn) v(cnt)
.control
set num_threads=1
tran 50p 160n
let vd = v(outp) - v(outn)
let tw0 = 60e-9
let tw1 = tw0 + 4/43.2e6
* rising zero crossings of vd in the window, counted sample by sample
let tt = time
let n = length(vd)
let nm1 = n - 1
let nm2 = n - 2
let up = (vd[1,$&nm1] gt 0) * (vd[0,$&nm2] le 0)
let win = (tt[1,$&nm1] gt tw0) * (tt[1,$&nm1] le tw1)
let uw = up * win
let out_toggles = floor(mean(uw)*length(uw) + 0.5)
meas tran dmax max vd from=60n to=152.6n
meas tran dmin min vd from=60n to=152.6n
let out_swing_mv = 1000*(dmax - dmin)
echo "out_toggles = $&out_toggles"
echo "out_swing_mv = $&out_swing_mv"
.endc
.end
