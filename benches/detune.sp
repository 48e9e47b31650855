* detune: raplock locked at one code with REF detuned from the ring's own frequency by {detune} %
.param vdd=1.8
.param tref=31.25n
.param code=26
.param detune=0
.csparam vdd={vdd}
.csparam code={code}
.csparam detune={detune}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/raplock_std.spice
.include cells/raplock_dac.spice
.include cells/raplock_ring.spice
.include cells/raplock_comb.spice
.include cells/raplock_buf.spice
.include cells/raplock.spice

* supplies and bias
VDD vdd 0 {vdd}
VBS vbs 0 {vdd}
IBIAS vbs ibias dc 10u
RBIAS vbs ibias 10meg

* REF through 500 ohm, rising edges from 5 ns
VREF refsrc 0 pulse(0 {vdd} 5n 0.5n 0.5n {tref/2-0.5n} {tref})
RREF refsrc ref 500

* logic inputs through 200 ohm, their sequences written by .control
VPD pds 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
VPRE pres 0 pwl(0 0 1n 0)
VINJ injs 0 pwl(0 0 1n 0)
VOE oes 0 pwl(0 0 1n 0)
VT0 t0s 0 pwl(0 0 1n 0)
VT1 t1s 0 pwl(0 0 1n 0)
VT2 t2s 0 pwl(0 0 1n 0)
VT3 t3s 0 pwl(0 0 1n 0)
VT4 t4s 0 pwl(0 0 1n 0)
VT5 t5s 0 pwl(0 0 1n 0)
RPD pds pd 200
RPRE pres pre 200
RINJ injs inj_en 200
ROE oes oe 200
RT0 t0s t0 200
RT1 t1s t1 200
RT2 t2s t2 200
RT3 t3s t3 200
RT4 t4s t4 200
RT5 t5s t5 200

XDUT vdd 0 ibias ref pd pre inj_en oe t0 t1 t2 t3 t4 t5 clk cnt oeq raplock

* loads
CCLK clk 0 100f
CCNT cnt 0 40f
COEQ oeq 0 5f

.options reltol=1e-4 klu bypass=1
.save v(ref) v(cnt) v(clk) v(inj_en) v(oe) v(xdut.p0)

.control
set num_threads=1
let half = vdd/2
let lag = 0.6n
let edge = 0.2n

* free-running at the code, injection off: CNT over 8 reference periods from 180 ns
let i = 0
while i lt 6
  let v = vdd*(floor(code/2^i) % 2)
  set src = vt$&i
  alter $src pwl = [ 0 $&v 1n $&v ]
  let i = i + 1
end
tran 1n 440n uic
meas tran e1 when v(cnt)=$&half rise=1 td=180n > /dev/null
meas tran e8 when v(cnt)=$&half rise=8 td=180n > /dev/null
meas tran el when v(cnt)=$&half rise=last > /dev/null
let n = floor((el - e1)/((e8 - e1)/7) + 0.5)
let ffree = n/(el - e1)
let tref2 = 7/(ffree*(1 + detune/100))
echo free-running: $&ffree Hz at code $&code, REF period $&tref2 s
set fplot = $curplot

* locked: the ring running, then PRE with INJ_EN on a REF edge, PRE released on the next, OE after
* 16 periods, figures over the 16 periods from 2 after OE. alterparam needs the reset, and the
* reset drops the sources' alters, so they come after it.
alterparam tref = $&tref2
reset
let i = 0
while i lt 6
  let v = vdd*(floor(code/2^i) % 2)
  set src = vt$&i
  alter $src pwl = [ 0 $&v 1n $&v ]
  let i = i + 1
end
let k = ceil((180n - 5n)/tref2)
let tpre = 5n + k*tref2 + lag
let trel = tpre + tref2
let toe = trel + 16*tref2
let w0 = 5n + (k + 19)*tref2
let w1 = w0 + 16*tref2
let tend = w1 + 1n
let ea = tpre + edge
let eb = trel + edge
let ec = toe + edge
alter vpre pwl = [ 0 0 $&tpre 0 $&ea $&vdd $&trel $&vdd $&eb 0 ]
alter vinj pwl = [ 0 0 $&tpre 0 $&ea $&vdd ]
alter voe pwl = [ 0 0 $&toe 0 $&ec $&vdd ]
tran 1n $&tend uic

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata detune.dat v(ref) v(cnt) v(clk) v(inj_en) v(oe) v(xdut.p0)
setplot new
let f_free = {$fplot}.ffree
let tref_locked = {$fplot}.tref2
let t0 = {$fplot}.w0
let t1 = {$fplot}.w1
wrdata detune_window.dat f_free tref_locked t0 t1
.endc
.end
