* bufstart: raplock_comb and raplock_buf, start-up of the buffer's input amplifier from PD and from a supply ramp
.param vdd=1.8
.param fph=32e6 tlin=1.25n
.param tp={1/fph} tu={1/fph/14}
.param ramp=0 pdon=1 toe=150n tstop=260n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options reltol=1e-4
.include cells/raplock_comb.spice
.include cells/raplock_buf.spice

* supply: steady (ramp = 0) or 0 V to vdd from 10 ns to 510 ns (ramp = 1)
VDD vdd 0 PWL(0 {vdd*(1-ramp)} 10n {vdd*(1-ramp)} 510n {vdd})
VIB vdd vddb 0          $ ammeter: buffer and clock gate

* ring phases: unit pulse trains, scaled by the supply
VP0 p0a 0 PULSE(0 1 {0*tu}  {tlin} {tlin} {tp/2-tlin} {tp})
VP1 p1a 0 PULSE(0 1 {8*tu}  {tlin} {tlin} {tp/2-tlin} {tp})
VP2 p2a 0 PULSE(0 1 {2*tu}  {tlin} {tlin} {tp/2-tlin} {tp})
VP3 p3a 0 PULSE(0 1 {10*tu} {tlin} {tlin} {tp/2-tlin} {tp})
VP4 p4a 0 PULSE(0 1 {4*tu}  {tlin} {tlin} {tp/2-tlin} {tp})
VP5 p5a 0 PULSE(0 1 {12*tu} {tlin} {tlin} {tp/2-tlin} {tp})
VP6 p6a 0 PULSE(0 1 {6*tu}  {tlin} {tlin} {tp/2-tlin} {tp})
VN0 n0a 0 PULSE(1 0 {0*tu}  {tlin} {tlin} {tp/2-tlin} {tp})
VN1 n1a 0 PULSE(1 0 {8*tu}  {tlin} {tlin} {tp/2-tlin} {tp})
VN2 n2a 0 PULSE(1 0 {2*tu}  {tlin} {tlin} {tp/2-tlin} {tp})
VN3 n3a 0 PULSE(1 0 {10*tu} {tlin} {tlin} {tp/2-tlin} {tp})
VN4 n4a 0 PULSE(1 0 {4*tu}  {tlin} {tlin} {tp/2-tlin} {tp})
VN5 n5a 0 PULSE(1 0 {12*tu} {tlin} {tlin} {tp/2-tlin} {tp})
VN6 n6a 0 PULSE(1 0 {6*tu}  {tlin} {tlin} {tp/2-tlin} {tp})
BP0 p0s 0 V = v(vdd)*v(p0a)
BP1 p1s 0 V = v(vdd)*v(p1a)
BP2 p2s 0 V = v(vdd)*v(p2a)
BP3 p3s 0 V = v(vdd)*v(p3a)
BP4 p4s 0 V = v(vdd)*v(p4a)
BP5 p5s 0 V = v(vdd)*v(p5a)
BP6 p6s 0 V = v(vdd)*v(p6a)
BN0 n0s 0 V = v(vdd)*v(n0a)
BN1 n1s 0 V = v(vdd)*v(n1a)
BN2 n2s 0 V = v(vdd)*v(n2a)
BN3 n3s 0 V = v(vdd)*v(n3a)
BN4 n4s 0 V = v(vdd)*v(n4a)
BN5 n5s 0 V = v(vdd)*v(n5a)
BN6 n6s 0 V = v(vdd)*v(n6a)
* ring cell output resistance and the ring-to-combiner phase wires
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

* logic inputs through the bridges' 200 ohm (pdon = 0: PD low throughout)
VPD pds 0 PWL(0 {vdd*pdon} 20n {vdd*pdon} 20.2n 0)
RPD pds pd 200
VOE oes 0 PWL(0 0 {toe} 0 {toe+0.2n} {vdd})
ROE oes oe 200

XC vdd 0 pd p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 outp outn raplock_comb
XB vddb 0 pd oe outp outn clk cnt oeq raplock_buf
CWOUTP outp 0 2f
CWOUTN outn 0 2f
CLCLK clk 0 100f
CLCNT cnt 0 40f
CLOEQ oeq 0 5f

.save v(vdd) v(pd) v(oe) v(cnt) v(clk) i(VIB)

.control
set num_threads=1
set failall = 0
set worst = 0
foreach rv 0 1
  if $rv = 0
    set rn = pdfall
    alterparam ramp=0
    alterparam pdon=1
    alterparam toe=150n
    alterparam tstop=260n
  else
    set rn = ramp
    alterparam ramp=1
    alterparam pdon=0
    alterparam toe=600n
    alterparam tstop=710n
  end
  reset
  if $rv = 0
    tran 0.1n 260n
  else
    tran 0.1n 710n
  end
  set ok = 1
  let vfin = v(vdd)[length(v(vdd))-1]
  let vh = 0.5*vfin
  let per = 1/32e6/7
  let tring = 1/32e6
  let toer = -1
  meas tran toer when v(oe)=$&vh rise=1
  * trigger: PD falling through 50 %, or VDD rising through 90 %
  let ttrig = -1
  if $rv = 0
    meas tran ttrig when v(pd)=$&vh fall=1
  else
    let v90 = 0.9*vfin
    meas tran ttrig when v(vdd)=$&v90 rise=1
  end
  if ttrig < 0 or toer < 0
    echo "error: run $rn: trigger or OE edge not measured"
    set ok = 0
    let ttrig = 0
    let toer = 1
  end
  * CNT rising edges between the trigger and OE, counted from the samples (no measure expected to fail)
  let c = v(cnt) gt vh
  let tt = time
  let n = length(c)
  let nm1 = n - 1
  let nm2 = n - 2
  let e = (c[1,$&nm1] - c[0,$&nm2]) gt 0.5
  let ew = e * (tt[1,$&nm1] gt ttrig) * (tt[1,$&nm1] lt toer)
  let nr = mean(ew)*length(ew)
  if nr < 8
    echo "error: run $rn: $&nr CNT rising edges between the trigger and OE (the amplifier did not start)"
    set ok = 0
    let nr = 0
  end
  * their times, then the first edge that starts seven periods within 2 % of T/7
  let tr = vector(nr + 1)*0
  let k = 1
  while k <= nr
    let tx = -1
    meas tran tx when v(cnt)=$&vh rise=$&k td=$&ttrig
    let tr[k] = tx
    let k = k + 1
  end
  let kst = 0
  let k = 1
  while k <= nr - 7
    if kst = 0
      let good = 1
      let j = k
      while j < k + 7
        let jn = j + 1
        if abs(tr[jn] - tr[j] - per) > 0.02*per
          let good = 0
        end
        let j = j + 1
      end
      if good = 1
        let kst = k
      end
    end
    let k = k + 1
  end
  if kst = 0
    if $ok = 1
      echo "error: run $rn: no seven CNT periods in a row within 2 % of T/7 before OE"
    end
    set ok = 0
    let tstart = ttrig
  else
    let tstart = tr[kst]
  end
  * current: the ring period from the start edge (or from the ramp's end) against the last before OE
  let tw0 = tstart
  if $rv = 1
    if tw0 < 510e-9
      let tw0 = 510e-9
    end
  end
  let tw1 = tw0 + tring
  let tl1 = toer - 2e-9
  let tl0 = tl1 - tring
  let ia = 0
  let ib = 1
  if tw1 < tl1
    meas tran ia avg i(VIB) from=$&tw0 to=$&tw1
    meas tran ib avg i(VIB) from=$&tl0 to=$&tl1
  else
    echo "error: run $rn: no full ring period between the start and OE"
    set ok = 0
  end
  let iratio = ia/ib
  if iratio < 0.9
    echo "error: run $rn: buffer current $&ia A after the start, $&ib A before OE: under 90 %"
    set ok = 0
  end
  * CLK after OE
  let cc = v(clk) gt vh
  let ec = (cc[1,$&nm1] - cc[0,$&nm2]) gt 0.5
  let ecw = ec * (tt[1,$&nm1] gt toer)
  let nclk = mean(ecw)*length(ecw)
  if nclk < 10
    echo "error: run $rn: $&nclk CLK rising edges after OE rose (under 10)"
    set ok = 0
  end
  if $ok = 1
    let st_ns = 1e9*(tstart - ttrig)
    let buf_ua = 1e6*ib
    echo "{$rn}_start_ns = $&st_ns"
    echo "{$rn}_current_ratio = $&iratio"
    echo "{$rn}_clk_edges = $&nclk"
    echo "{$rn}_buf_current_ua = $&buf_ua"
    if st_ns > $worst
      set worst = "$&st_ns"
    end
  else
    set failall = 1
  end
end
if $failall = 1
  echo "error: start_ns not given (a run did not start)"
else
  echo "start_ns = $worst"
end
.endc
.end
