* lock: raplock trimmed by its own search with injection off, then locked at codes c and c+1
.param vdd=1.8
.param tref=31.25n
.csparam vdd={vdd}
.csparam tref={tref}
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

* REF at 32 MHz through 500 ohm, rising edges from 5 ns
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

* bypass=1 kept the codes, the spreads within 0.03 points and the spur within 0.4 dB at tt, in
* three quarters of the time (notes/lock-bench.md)
.options reltol=1e-4 klu bypass=1
.save v(ref) v(cnt) v(clk) v(inj_en) v(oe) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
+ v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6)

.control
set num_threads=1
let half = vdd/2
let ftarget = 7/tref
let settle = 2*tref
let span = 8*tref
* the search stops after nmax windows whatever it has found (the post script then fails); the
* logic's outputs change lag after a REF edge starts (its bridges, flop and driver)
let nmax = 8
let lag = 0.6n
let edge = 0.2n

* window records: code, start, end, kind (0 search, 1 locked at c, 2 locked at c+1)
let wcode = vector(nmax + 2)*0
let wt0 = vector(nmax + 2)*0
let wt1 = vector(nmax + 2)*0
let wkind = vector(nmax + 2)*0
let fm = vector(64)*0
let nw = 0

* first code from PD's fall: the typical corner's code, so most runs need two or three windows
let trial = 27
let i = 0
while i lt 6
  let v = vdd*(floor(trial/2^i) % 2)
  set src = vt$&i
  alter $src pwl = [ 0 $&v 1n $&v ]
  let i = i + 1
end
let ta = 180n
let tb = ta + span

* uic: no operating point (see wake.sp); PD high from time zero presets the ring and holds the dac off
stop when time = $&tb
tran 1n 5u uic

* search: each window's CNT frequency, then the next code from the measured ones. The measures
* go to /dev/null because every printed figure comes from the post script.
let done = 0
while done eq 0
  meas tran e1 when v(cnt)=$&half rise=1 td=$&ta > /dev/null
  meas tran e8 when v(cnt)=$&half rise=8 td=$&ta > /dev/null
  meas tran el when v(cnt)=$&half rise=last > /dev/null
  let n = floor((el - e1)/((e8 - e1)/7) + 0.5)
  let fm[trial] = n/(el - e1)
  let wcode[nw] = trial
  let wt0[nw] = ta
  let wt1[nw] = tb
  let nw = nw + 1

  * a measured pair that brackets the target, or an end of the range
  let lo = -1
  let c = 0
  while c lt 63
    if fm[c] gt 0
      if fm[c+1] gt ftarget
        if fm[c] le ftarget
          let lo = c
        end
      end
    end
    let c = c + 1
  end
  if fm[63] gt 0
    if fm[63] le ftarget
      let lo = 62
    end
  end
  if fm[0] gt ftarget
    let lo = 0
  end

  * otherwise the code where f meets the target: between the nearest measured codes on either
  * side; from one side, on the line through its two codes nearest the target, or with f taken
  * proportional to code + 157 while that side has one code (the drawn, shielded ring with lvt
  * switching pfets and a 113-unit dac base: 1.21 MHz a code, 191.0 MHz at code 0, 224 MHz near
  * code 27; codestep at tt, notes/spread-extracted.md)
  if lo lt 0
    let cb = -1
    let ca = 64
    let c = 0
    while c le 63
      if fm[c] gt 0
        if fm[c] le ftarget
          let cb = c
        else
          if ca eq 64
            let ca = c
          end
        end
      end
      let c = c + 1
    end
    if cb ge 0
      if ca lt 64
        let cs = cb + (ftarget - fm[cb])*(ca - cb)/(fm[ca] - fm[cb])
      else
        let cs = (cb + 157)*ftarget/fm[cb] - 157
        let c2 = -1
        let c = 0
        while c lt cb
          if fm[c] gt 0
            let c2 = c
          end
          let c = c + 1
        end
        if c2 ge 0
          if fm[cb] gt fm[c2]
            let cs = cb + (ftarget - fm[cb])*(cb - c2)/(fm[cb] - fm[c2])
          end
        end
      end
    else
      let cs = (ca + 157)*ftarget/fm[ca] - 157
      let c2 = 64
      let c = 63
      while c gt ca
        if fm[c] gt 0
          let c2 = c
        end
        let c = c - 1
      end
      if c2 lt 64
        if fm[c2] gt fm[ca]
          let cs = ca + (ftarget - fm[ca])*(c2 - ca)/(fm[c2] - fm[ca])
        end
      end
    end
    let lo = floor(cs)
    if lo lt 0
      let lo = 0
    end
    if lo gt 62
      let lo = 62
    end
    let next = lo
    if fm[lo] gt 0
      let next = lo + 1
      if fm[lo+1] gt 0
        if fm[lo] gt ftarget
          let next = lo - 1
        else
          let next = lo + 2
        end
      end
    end
    if next lt 0
      let next = 0
    end
    if next gt 63
      let next = 63
    end
    if nw ge nmax
      let done = 1
    end
  else
    let done = 1
  end

  if done eq 0
    let ts = tb
    let te = ts + edge
    let i = 0
    while i lt 6
      let va = vdd*(floor(trial/2^i) % 2)
      let vb = vdd*(floor(next/2^i) % 2)
      set src = vt$&i
      alter $src pwl = [ 0 $&va $&ts $&va $&te $&vb ]
      let i = i + 1
    end
    echo search: code $&trial then $&next
    let trial = next
    let ta = tb + settle
    let tb = ta + span
    delete all
    stop when time = $&tb
    resume
  end
end

* lock as the logic does it: TRIM to c and PRE with INJ_EN on a REF edge, PRE released on the
* next, OE after INJ_WAIT (16 periods); 16 periods of figures at c, TRIM to c+1 with injection
* kept on, 16 periods to settle and 16 of figures
let k = ceil((tb + 1n - 5n)/tref)
let tpre = 5n + k*tref + lag
let trel = tpre + tref
let toe = trel + 16*tref
let tstep = toe + 18*tref
* the record runs one output period and 2 ns past the last window, so that the last CLK pulse
* that starts in it also ends in it (its high time is a figure)
let tend = 5n + (k + 67)*tref + tref/7 + 2n
let hi = lo + 1
let wcode[nw] = lo
let wt0[nw] = 5n + (k + 19)*tref
let wt1[nw] = wt0[nw] + 16*tref
let wkind[nw] = 1
let wcode[nw+1] = hi
let wt0[nw+1] = 5n + (k + 51)*tref
let wt1[nw+1] = wt0[nw+1] + 16*tref
let wkind[nw+1] = 2
echo search: codes $&lo and $&hi after $&nw windows
let nw = nw + 2

let ea = tpre + edge
let eb = trel + edge
let ec = toe + edge
let ed = tstep + edge
alter vpre pwl = [ 0 0 $&tpre 0 $&ea $&vdd $&trel $&vdd $&eb 0 ]
alter vinj pwl = [ 0 0 $&tpre 0 $&ea $&vdd ]
alter voe pwl = [ 0 0 $&toe 0 $&ec $&vdd ]
let i = 0
while i lt 6
  let va = vdd*(floor(trial/2^i) % 2)
  let vb = vdd*(floor(lo/2^i) % 2)
  let vc = vdd*(floor(hi/2^i) % 2)
  set src = vt$&i
  alter $src pwl = [ 0 $&va $&tpre $&va $&ea $&vb $&tstep $&vb $&ed $&vc ]
  let i = i + 1
end
delete all
stop when time = $&tend
resume

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lock.dat v(ref) v(cnt) v(clk) v(inj_en) v(oe) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
+ v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6)
set tplot = $curplot
let last = nw - 1
set last = "$&last"
setplot new
let window = vector({$last} + 1)
let code = {$tplot}.wcode[0,{$last}]
let t0 = {$tplot}.wt0[0,{$last}]
let t1 = {$tplot}.wt1[0,{$last}]
let kind = {$tplot}.wkind[0,{$last}]
wrdata lock_windows.dat window code t0 t1 kind
.endc
.end
