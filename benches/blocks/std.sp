* std: raplock_std into its real load, the running ring's cell 0, with the dac, combiner and buffer wired as in the IP
.param vdd=1.8
.param code=26
.param b0='code - 2*floor(code/2)' b1='floor(code/2) - 2*floor(code/4)'
.param b2='floor(code/4) - 2*floor(code/8)' b3='floor(code/8) - 2*floor(code/16)'
.param b4='floor(code/16) - 2*floor(code/32)' b5='floor(code/32)'
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/raplock_std.spice
.include cells/raplock_dac.spice
.include cells/raplock_ring.spice
.include cells/raplock_comb.spice
.include cells/raplock_buf.spice
.options reltol=1e-4 klu

* supplies
VDD vdd 0 {vdd}
VSTD vdd vdds 0

* sources
VREF refs 0 PULSE(0 {vdd} 5n 0.5n 0.5n 15.125n 31.25n)
RREF refs ref 500
VBS vbs 0 {vdd}
IBIAS vbs ibias dc 10u
RBIAS vbs ibias 10meg
VPD pds 0 PWL(0 {vdd} 10n {vdd} 10.2n 0)
RPD pds pd 200
VPRE pres 0 0
RPRE pres pre 200
VOE oes 0 0
ROE oes oe 200
VEN ens 0 PWL(0 0 135n 0 135.2n {vdd})
REN ens inj_en 200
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

* device and its load, the blocks of cells/raplock.spice with the std on its own ammeter
XSTD  vdds 0 inj_en ref injp injn raplock_std
XDAC  vdd 0 pd ibias t0 t1 t2 t3 t4 t5 vbp vbn raplock_dac
XRING vdd 0 pd pre vbp vbn injp injn inj_en p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 raplock_ring
XCOMB vdd 0 pd p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 outp outn raplock_comb
XBUF  vdd 0 pd oe outp outn clk cnt oeq raplock_buf
CWINJP injp 0 2f
CWINJN injn 0 2f
CWVBP vbp 0 2f
CWVBN vbn 0 2f
CWOUTP outp 0 2f
CWOUTN outn 0 2f

* loads
CLCLK clk 0 100f
CLCNT cnt 0 40f
CLOEQ oeq 0 5f

* analysis
.save v(vdd) v(ref) v(injp) v(injn) v(p0) i(VSTD)
.control
set num_threads=1
tran 50p 410n
let vh = 0.5*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
let v30 = 0.3*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]

* injection off, REF running
meas tran injp_off_max max v(injp) from=36.25n to=130n
meas tran injp_off_min min v(injp) from=36.25n to=130n
meas tran injn_off_max max v(injn) from=36.25n to=130n
meas tran injn_off_min min v(injn) from=36.25n to=130n
meas tran ioff avg i(VSTD) from=36.25n to=130n
let off_current_ua = 1e6*ioff
let injp_off_ripple_mv = 1e3*(injp_off_max - injp_off_min)
let injn_off_ripple_mv = 1e3*(injn_off_max - injn_off_min)

* injection on: six REF periods from 190 ns, worst edge of each kind
set ok = 1
let skew_rise = 0
let skew_fall = 0
let lag_rise = 0
let lag_fall = 0
let asym = 0
let rise_p = 0
let fall_p = 0
let rise_n = 0
let fall_n = 0
let k = 1
while k <= 6
  let tpr = -1
  let tnf = -1
  let tpf = -1
  let tnr = -1
  let trr = -1
  let trf = -1
  let tp30 = -1
  let tn30 = -1
  meas tran tpr when v(injp)=$&vh rise=$&k td=190n
  meas tran tnf when v(injn)=$&vh fall=$&k td=190n
  meas tran tpf when v(injp)=$&vh fall=$&k td=190n
  meas tran tnr when v(injn)=$&vh rise=$&k td=190n
  meas tran trr when v(ref)=$&vh rise=$&k td=190n
  meas tran trf when v(ref)=$&vh fall=$&k td=190n
  meas tran tp30 when v(injp)=$&v30 rise=$&k td=190n
  meas tran tn30 when v(injn)=$&v30 rise=$&k td=190n
  if tpr < 0 or tnf < 0 or tpf < 0 or tnr < 0 or trr < 0 or trf < 0 or tp30 < 0 or tn30 < 0
    echo "error: edge $&k of INJP, INJN or REF not measured"
    set ok = 0
  end
  let lag_rise = lag_rise + (tnf - tpr)/6
  let lag_fall = lag_fall + (tnr - tpf)/6
  if abs(tpr - tnf) > skew_rise
    let skew_rise = abs(tpr - tnf)
  end
  if abs(tpf - tnr) > skew_fall
    let skew_fall = abs(tpf - tnr)
  end
  if abs((tn30 - trf) - (tp30 - trr)) > asym
    let asym = abs((tn30 - trf) - (tp30 - trr))
  end
  meas tran er trig v(injp) val=$&v10 rise=$&k td=190n targ v(injp) val=$&v90 rise=$&k td=190n
  meas tran ef trig v(injp) val=$&v90 fall=$&k td=190n targ v(injp) val=$&v10 fall=$&k td=190n
  meas tran gr trig v(injn) val=$&v10 rise=$&k td=190n targ v(injn) val=$&v90 rise=$&k td=190n
  meas tran gf trig v(injn) val=$&v90 fall=$&k td=190n targ v(injn) val=$&v10 fall=$&k td=190n
  let rise_p = max(rise_p, er)
  let fall_p = max(fall_p, ef)
  let rise_n = max(rise_n, gr)
  let fall_n = max(fall_n, gf)
  if k = 1
    let delay_ref_injp = tpr - trr
  end
  let k = k + 1
end
meas tran ion avg i(VSTD) from=192.5n to=380n
meas tran tq0 when v(p0)=$&vh rise=1 td=190n
meas tran tq6 when v(p0)=$&vh rise=6 td=190n
let f_p0_mhz = 5e-6/(tq6 - tq0)

if $ok = 1
  let skew_rise_ps = 1e12*skew_rise
  let skew_fall_ps = 1e12*skew_fall
  let skew_ps = max(skew_rise_ps, skew_fall_ps)
  let inj_asym_ps = 1e12*asym
  let injp_rise_ps = 1e12*rise_p
  let injp_fall_ps = 1e12*fall_p
  let injn_rise_ps = 1e12*rise_n
  let injn_fall_ps = 1e12*fall_n
  let delay_ref_injp_ps = 1e12*delay_ref_injp
  let run_current_ua = 1e6*ion
  echo "skew_rise_ps = $&skew_rise_ps"
  echo "skew_fall_ps = $&skew_fall_ps"
  echo "skew_ps = $&skew_ps"
  let injn_lag_rise_ps = 1e12*lag_rise
  let injn_lag_fall_ps = 1e12*lag_fall
  echo "injn_lag_rise_ps = $&injn_lag_rise_ps"
  echo "injn_lag_fall_ps = $&injn_lag_fall_ps"
  echo "inj_asym_ps = $&inj_asym_ps"
  echo "injp_rise_ps = $&injp_rise_ps"
  echo "injp_fall_ps = $&injp_fall_ps"
  echo "injn_rise_ps = $&injn_rise_ps"
  echo "injn_fall_ps = $&injn_fall_ps"
  echo "delay_ref_injp_ps = $&delay_ref_injp_ps"
  echo "run_current_ua = $&run_current_ua"
else
  echo "error: skew figures not given"
end
echo "off_current_ua = $&off_current_ua"
echo "injp_off_v = $&injp_off_max"
echo "injn_off_v = $&injn_off_max"
echo "injp_off_ripple_mv = $&injp_off_ripple_mv"
echo "injn_off_ripple_mv = $&injn_off_ripple_mv"
echo "f_p0_mhz = $&f_p0_mhz"
.endc
.end
