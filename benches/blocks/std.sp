* raplock_std block bench: skew and edges of INJP/INJN, supply current running,
* static outputs and leakage with INJ_EN low.
* Run from the repository root: ngspice -b benches/blocks/std.sp
.param vdd=1.8
.param nload=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include cells/raplock_std.spice
.options reltol=1e-4

VDD vdd 0 {vdd}
* REF: 32 MHz, 50% duty (at vdd/2), 0.5 ns edges, through 500 ohm
VREF refs 0 PULSE(0 {vdd} 5n 0.5n 0.5n 15.125n 31.25n)
RREF refs ref 500
* INJ_EN from the logic: low for eight REF periods (static check, leakage), then high
* (it rises while REF is high, so no edge comes out until REF falls)
VEN ens 0 PWL(0 0 270n 0 270.3n {vdd})
REN ens inj_en 1k

XDUT vdd 0 inj_en ref injp injn raplock_std

* load on each output: the ring's injection device gate (nfet w=2 l=0.15, source at VSS,
* drain at vdd/2) times nload, plus 2 fF of wire
VDL dl 0 {vdd/2}
XLP dl injp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={nload}
XLN dl injn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={nload}
CWP injp 0 2f
CWN injn 0 2f

.tran 0.2n 505n
.save v(vdd) v(ref) v(injp) v(injn) i(VDD)

.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]
* ---- INJ_EN low (5 .. 270 ns, REF running): outputs static, leakage ----
meas tran injp_off_max max v(injp) from=36.25n to=255n
meas tran injp_off_min min v(injp) from=36.25n to=255n
meas tran injn_off_max max v(injn) from=36.25n to=255n
meas tran injn_off_min min v(injn) from=36.25n to=255n
meas tran ioff avg i(VDD) from=36.25n to=223.75n
let off_current_ua = -1e6*ioff
let injp_off_ripple_mv = 1e3*(injp_off_max-injp_off_min)
let injn_off_ripple_mv = 1e3*(injn_off_max-injn_off_min)
* ---- INJ_EN high: edges from the fourth REF period after enable ----
* REF rises at 5n + k*31.25n (50% point at +0.25n); take k = 13 and 14
meas tran tpr when v(injp)=$&vh rise=1 td=410n
meas tran tnf when v(injn)=$&vh fall=1 td=410n
meas tran tpf when v(injp)=$&vh fall=1 td=410n
meas tran tnr when v(injn)=$&vh rise=1 td=410n
let skew_rise_ps = abs(tpr-tnf)*1e12
let skew_fall_ps = abs(tpf-tnr)*1e12
meas tran injp_rise trig v(injp) val=$&v10 rise=1 td=410n targ v(injp) val=$&v90 rise=1 td=410n
meas tran injp_fall trig v(injp) val=$&v90 fall=1 td=410n targ v(injp) val=$&v10 fall=1 td=410n
meas tran injn_rise trig v(injn) val=$&v10 rise=1 td=410n targ v(injn) val=$&v90 rise=1 td=410n
meas tran injn_fall trig v(injn) val=$&v90 fall=1 td=410n targ v(injn) val=$&v10 fall=1 td=410n
let injp_rise_ps = injp_rise*1e12
let injp_fall_ps = injp_fall*1e12
let injn_rise_ps = injn_rise*1e12
let injn_fall_ps = injn_fall*1e12
* delay REF (vdd/2) to INJP, for the integrator
meas tran tref when v(ref)=$&vh rise=1 td=410n
let delay_ref_injp_ps = (tpr-tref)*1e12
* half-period asymmetry seen by the injection nfets (threshold about 0.3 vdd):
* INJN rising after REF falls against INJP rising after REF rises
let v30 = 0.3*v(vdd)[0]
meas tran trf when v(ref)=$&vh fall=1 td=410n
meas tran tp30 when v(injp)=$&v30 rise=1 td=410n
meas tran tn30 when v(injn)=$&v30 rise=1 td=410n
let inj_asym_ps = abs((tn30-trf)-(tp30-tref))*1e12
* supply current running: mean over 6 whole REF periods
meas tran ion avg i(VDD) from=317.5n to=505n
let run_current_ua = -1e6*ion
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "injp_rise_ps = $&injp_rise_ps"
echo "injp_fall_ps = $&injp_fall_ps"
echo "injn_rise_ps = $&injn_rise_ps"
echo "injn_fall_ps = $&injn_fall_ps"
echo "delay_ref_injp_ps = $&delay_ref_injp_ps"
echo "inj_asym_ps = $&inj_asym_ps"
echo "run_current_ua = $&run_current_ua"
echo "off_current_ua = $&off_current_ua"
echo "injp_off_v = $&injp_off_min"
echo "injn_off_v = $&injn_off_max"
echo "injp_off_ripple_mv = $&injp_off_ripple_mv"
echo "injn_off_ripple_mv = $&injn_off_ripple_mv"
* ---- load sweep: nload injection gates on each output ----
set vhs = $&vh
set maxok = 1
set failed = 0
foreach n 2 3 4 6 8 12
  alterparam nload=$n
  reset
  run
  meas tran tpr when v(injp)=$vhs rise=1 td=410n
  meas tran tnf when v(injn)=$vhs fall=1 td=410n
  meas tran tpf when v(injp)=$vhs fall=1 td=410n
  meas tran tnr when v(injn)=$vhs rise=1 td=410n
  let sk = 1e12*max(abs(tpr-tnf), abs(tpf-tnr))
  echo "skew_nload_$n = $&sk"
  if sk > 10
    set failed = 1
  end
  if $failed = 0
    set maxok = $n
  end
end
echo "max_nload_ok = $maxok"
.endc
.end
