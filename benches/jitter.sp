* jitter: the combiner's white timing noise at a crossing of OUTP and OUTN, estimated from .noise
.param vdd=1.8
.param code=26
.csparam vdd={vdd}
.csparam code={code}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/raplock_dac.spice
.include cells/raplock_ring.spice
.include cells/raplock_comb.spice
.include cells/raplock_buf.spice

VDD vdd 0 {vdd}
IBIAS vdd ibias dc 10u
RBIAS vdd ibias 10meg

* logic inputs: PD falls at 20 ns, OE high, injection off
VPD pds 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
RPD pds pd 200
RPRE pre 0 200
RINJ inj_en 0 200
RINJP injp 0 200
RINJN injn 0 200
VOE oes 0 {vdd}
ROE oes oe 200
VT0 t0s 0 0
VT1 t1s 0 0
VT2 t2s 0 0
VT3 t3s 0 0
VT4 t4s 0 0
VT5 t5s 0 0
RT0 t0s t0 200
RT1 t1s t1 200
RT2 t2s t2 200
RT3 t3s t3 200
RT4 t4s t4 200
RT5 t5s t5 200

* the running ring, free at the code
XD vdd 0 pd ibias t0 t1 t2 t3 t4 t5 vbp vbn raplock_dac
XR vdd 0 pd pre vbp vbn injp injn inj_en p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 raplock_ring
XC vdd 0 pd p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 outp outn raplock_comb
XB vdd 0 pd oe outp outn clk cnt oeq raplock_buf
CCLK clk 0 100f
CCNT cnt 0 40f
COEQ oeq 0 5f
CWP outp 0 2f
CWN outn 0 2f
CWBP vbp 0 2f
CWBN vbn 0 2f

* a second combiner and buffer, their phases held by sources at one crossing's values
VA0 a0 0 dc 0 ac 1
VA1 a1 0 0
VA2 a2 0 0
VA3 a3 0 0
VA4 a4 0 0
VA5 a5 0 0
VA6 a6 0 0
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 0
VB5 b5 0 0
VB6 b6 0 0
XC2 vdd 0 0 a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 o2p o2n raplock_comb
XB2 vdd 0 0 oes o2p o2n clk2 cnt2 oeq2 raplock_buf
CCLK2 clk2 0 100f
CCNT2 cnt2 0 40f
COEQ2 oeq2 0 5f
CWP2 o2p 0 2f
CWN2 o2n 0 2f

* no KLU: it breaks .noise
.options reltol=1e-4

.control
set num_threads=1
let i = 0
while i lt 6
  let v = vdd*(floor(code/2^i) % 2)
  set src = vt$&i
  alter $src dc = $&v
  let i = i + 1
end
save v(o2p) v(o2n) v(outp) v(outn) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6)
tran 1n 360n uic

* the last crossing of OUTP over OUTN and its slope
let vd = v(outp) - v(outn)
meas tran tx when vd=0 rise=last
let ta = tx - 50p
let tb = tx + 50p
meas tran vda find vd at=$&ta
meas tran vdb find vd at=$&tb
let slope = (vdb - vda)/100p
set tplot = $curplot
save all

* The held copy has no delay, so it reaches OUTP = OUTN with the phases of an earlier instant:
* step back from the crossing in 0.1 ns steps and keep the instant whose operating point lies
* nearest the crossing. PD is high at time zero, so the running copy is off in the op.
setplot const
let best = 1e9
let tbest = 0
let k = 0
while k le 20
  setplot $tplot
  let th = tx - const.k*0.1n
  set thv = "$&th"
  foreach ph p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6
    meas tran v_$ph find v($ph) at=$&th > /dev/null
  end
  alter va0 dc = $&v_p0
  alter va1 dc = $&v_p1
  alter va2 dc = $&v_p2
  alter va3 dc = $&v_p3
  alter va4 dc = $&v_p4
  alter va5 dc = $&v_p5
  alter va6 dc = $&v_p6
  alter vb0 dc = $&v_n0
  alter vb1 dc = $&v_n1
  alter vb2 dc = $&v_n2
  alter vb3 dc = $&v_n3
  alter vb4 dc = $&v_n4
  alter vb5 dc = $&v_n5
  alter vb6 dc = $&v_n6
  op
  let dd = abs(v(o2p) - v(o2n))
  set ddv = "$&dd"
  setplot const
  if $ddv lt best
    let best = $ddv
    let tbest = $thv
  end
  let k = k + 1
end

* the noise at that instant
setplot $tplot
let th = const.tbest
foreach ph p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6
  meas tran v_$ph find v($ph) at=$&th > /dev/null
end
  alter va0 dc = $&v_p0
  alter va1 dc = $&v_p1
  alter va2 dc = $&v_p2
  alter va3 dc = $&v_p3
  alter va4 dc = $&v_p4
  alter va5 dc = $&v_p5
  alter va6 dc = $&v_p6
  alter vb0 dc = $&v_n0
  alter vb1 dc = $&v_n1
  alter vb2 dc = $&v_n2
  alter vb3 dc = $&v_n3
  alter vb4 dc = $&v_n4
  alter vb5 dc = $&v_n5
  alter vb6 dc = $&v_n6
op
print v(o2p) v(o2n)
* the integrated noise is the current plot after the analysis
noise v(o2p,o2n) va0 dec 20 1e5 2e10
let sigma = onoise_total
let slope = abs({$tplot}.slope)
let jitter_fs = sigma/slope*1e15
let slope_v_per_ns = slope*1e-9
let noise_uv = sigma*1e6
let held_before_ns = ({$tplot}.tx - const.tbest)*1e9
let held_offset_mv = const.best*1e3
echo "slope_v_per_ns = $&slope_v_per_ns"
echo "held_before_ns = $&held_before_ns"
echo "held_offset_mv = $&held_offset_mv"
echo "noise_uv = $&noise_uv"
echo "jitter_fs = $&jitter_fs"
.endc
.end
