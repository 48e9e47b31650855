* gateoff: raplock_comb and raplock_buf, OE falling with the ring running, stopped high and stopped low
.param vdd=1.8
.param fph=32e6 tlin=1.25n kst=100000
.param tp={1/fph} tu={1/fph/14}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* no .temp: signoff sets the corner's temperature, and a .temp here came after it and won (every
* corner ran at 27 C until this was removed); ngspice runs at 27 C when the deck is run alone.
.options reltol=1e-4
.include cells/raplock_comb.spice
.include cells/raplock_buf.spice

* per phase i (rising at edge a = 8 i mod 14): nr = rising edges up to kst, hi = 1 if high at the
* stop, tf = start of the falling ramp that the stop cancels
.param nr0={floor((kst-0)/14)+1}  hi0={1-floor((kst-0-14*(nr0-1))/7)}  tf0={0*tu+(nr0-1)*tp+tp/2}
.param nr1={floor((kst-8)/14)+1}  hi1={1-floor((kst-8-14*(nr1-1))/7)}  tf1={8*tu+(nr1-1)*tp+tp/2}
.param nr2={floor((kst-2)/14)+1}  hi2={1-floor((kst-2-14*(nr2-1))/7)}  tf2={2*tu+(nr2-1)*tp+tp/2}
.param nr3={floor((kst-10)/14)+1} hi3={1-floor((kst-10-14*(nr3-1))/7)} tf3={10*tu+(nr3-1)*tp+tp/2}
.param nr4={floor((kst-4)/14)+1}  hi4={1-floor((kst-4-14*(nr4-1))/7)}  tf4={4*tu+(nr4-1)*tp+tp/2}
.param nr5={floor((kst-12)/14)+1} hi5={1-floor((kst-12-14*(nr5-1))/7)} tf5={12*tu+(nr5-1)*tp+tp/2}
.param nr6={floor((kst-6)/14)+1}  hi6={1-floor((kst-6-14*(nr6-1))/7)}  tf6={6*tu+(nr6-1)*tp+tp/2}

VDD vdd 0 {vdd}

* ring phases: pulse train, then the hold step in series
VP0 p0a 0 PULSE(0 {vdd} {0*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {nr0})
VP1 p1a 0 PULSE(0 {vdd} {8*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {nr1})
VP2 p2a 0 PULSE(0 {vdd} {2*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {nr2})
VP3 p3a 0 PULSE(0 {vdd} {10*tu} {tlin} {tlin} {tp/2-tlin} {tp} {nr3})
VP4 p4a 0 PULSE(0 {vdd} {4*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {nr4})
VP5 p5a 0 PULSE(0 {vdd} {12*tu} {tlin} {tlin} {tp/2-tlin} {tp} {nr5})
VP6 p6a 0 PULSE(0 {vdd} {6*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {nr6})
VN0 n0a 0 PULSE({vdd} 0 {0*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {nr0})
VN1 n1a 0 PULSE({vdd} 0 {8*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {nr1})
VN2 n2a 0 PULSE({vdd} 0 {2*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {nr2})
VN3 n3a 0 PULSE({vdd} 0 {10*tu} {tlin} {tlin} {tp/2-tlin} {tp} {nr3})
VN4 n4a 0 PULSE({vdd} 0 {4*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {nr4})
VN5 n5a 0 PULSE({vdd} 0 {12*tu} {tlin} {tlin} {tp/2-tlin} {tp} {nr5})
VN6 n6a 0 PULSE({vdd} 0 {6*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {nr6})
VHP0 p0s p0a PWL(0 0 {tf0} 0 {tf0+tlin} {vdd*hi0})
VHP1 p1s p1a PWL(0 0 {tf1} 0 {tf1+tlin} {vdd*hi1})
VHP2 p2s p2a PWL(0 0 {tf2} 0 {tf2+tlin} {vdd*hi2})
VHP3 p3s p3a PWL(0 0 {tf3} 0 {tf3+tlin} {vdd*hi3})
VHP4 p4s p4a PWL(0 0 {tf4} 0 {tf4+tlin} {vdd*hi4})
VHP5 p5s p5a PWL(0 0 {tf5} 0 {tf5+tlin} {vdd*hi5})
VHP6 p6s p6a PWL(0 0 {tf6} 0 {tf6+tlin} {vdd*hi6})
VHN0 n0s n0a PWL(0 0 {tf0} 0 {tf0+tlin} {-vdd*hi0})
VHN1 n1s n1a PWL(0 0 {tf1} 0 {tf1+tlin} {-vdd*hi1})
VHN2 n2s n2a PWL(0 0 {tf2} 0 {tf2+tlin} {-vdd*hi2})
VHN3 n3s n3a PWL(0 0 {tf3} 0 {tf3+tlin} {-vdd*hi3})
VHN4 n4s n4a PWL(0 0 {tf4} 0 {tf4+tlin} {-vdd*hi4})
VHN5 n5s n5a PWL(0 0 {tf5} 0 {tf5+tlin} {-vdd*hi5})
VHN6 n6s n6a PWL(0 0 {tf6} 0 {tf6+tlin} {-vdd*hi6})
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

* logic inputs through the bridges' 200 ohm
VPD pds 0 PWL(0 {vdd} 5n {vdd} 5.2n 0)
RPD pds pd 200
VOE oes 0 PWL(0 0 40n 0 40.2n {vdd} 140n {vdd} 140.2n 0)
ROE oes oe 200

XC vdd 0 pd p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 outp outn raplock_comb
XB vdd 0 pd oe outp outn clk cnt oeq raplock_buf
CWOUTP outp 0 2f
CWOUTN outn 0 2f
CLCLK clk 0 100f
CLCNT cnt 0 40f
CLOEQ oeq 0 5f

.save v(vdd) v(oe) v(oeq) v(clk) v(xb.u)

.control
set num_threads=1
* results carried across runs in control variables (each tran makes a new plot)
set worst_fall = 0
set worst_pct = 1000
set failf = 0
set failc = 0
foreach kv 100000 58 57
  if $kv = 100000
    set rn = running
  end
  if $kv = 58
    set rn = stophigh
  end
  if $kv = 57
    set rn = stoplow
  end
  alterparam kst=$kv
  reset
  tran 0.2n 240n
  let vh = 0.5*v(vdd)[0]
  let per = 1/32e6/7
  set okf = 1
  set okc = 1
  * OE edges at the buffer's pin, and the gate opened
  let toer = -1
  let toef = -1
  let toqr = -1
  let toqf = -1
  meas tran toer when v(oe)=$&vh rise=1
  meas tran toef when v(oe)=$&vh fall=1
  if toer < 0 or toef < 0
    echo "error: run $rn: OE edges not measured"
    set okf = 0
  end
  meas tran toqr when v(oeq)=$&vh rise=1 td=$&toer
  if toqr < 0
    echo "error: run $rn: OEQ never rose after OE rose (the gate did not open)"
    set okf = 0
  end
  if toqr > toef
    echo "error: run $rn: OEQ rose only after OE fell (the gate did not open in time)"
    set okf = 0
  end
  meas tran toqf when v(oeq)=$&vh fall=1 td=$&toef
  if toqf < 0
    echo "error: run $rn: OEQ did not fall within 100 ns of OE falling (oeq_fall failed)"
    set okf = 0
  end
  * the stopped runs must really stop u in the intended state before OE falls
  let uoe = -1
  meas tran uoe find v(xb.u) at=$&toef
  if $kv = 58
    if uoe < 0.9*v(vdd)[0]
      echo "error: run $rn: u is $&uoe V at OE falling, not high"
      set okf = 0
    end
  end
  if $kv = 57
    if uoe > 0.1*v(vdd)[0]
      echo "error: run $rn: u is $&uoe V at OE falling, not low"
      set okf = 0
    end
  end
  echo "run $rn: u at $&uoe V when OE falls"
  * shortest CLK high pulse after OE rose: count the rises from the samples (so that no measure
  * is expected to fail), then each rise to its fall
  let c = v(clk) gt vh
  let tt = time
  let n = length(c)
  let nm1 = n - 1
  let nm2 = n - 2
  let e = (c[1,$&nm1] - c[0,$&nm2]) gt 0.5
  let ew = e * (tt[1,$&nm1] gt toer)
  let nrise = mean(ew)*length(ew)
  let wmin = 1
  let npulse = 0
  let k = 1
  while k <= nrise
    let tcr = -1
    let tcf = -1
    meas tran tcr when v(clk)=$&vh rise=$&k td=$&toer
    if tcr > 0
      meas tran tcf when v(clk)=$&vh fall=1 td=$&tcr
    end
    if tcf < 0
      echo "error: run $rn: CLK rise $&k after OE rose not measured, or CLK never fell after it"
      set okc = 0
    else
      if tcf - tcr < wmin
        let wmin = tcf - tcr
      end
      let npulse = npulse + 1
    end
    let k = k + 1
  end
  if npulse < 1
    echo "error: run $rn: no CLK pulse after OE rose"
    set okc = 0
  end
  if $okf = 1
    let fall_ns = 1e9*(toqf - toef)
    echo "oeq_fall_{$rn}_ns = $&fall_ns"
    if fall_ns > $worst_fall
      set worst_fall = "$&fall_ns"
    end
  else
    set failf = 1
  end
  if $okc = 1
    let pct = 100*wmin/per
    echo "run $rn: $&npulse CLK pulses after OE rose, the shortest high for $&pct % of T/7"
    if pct < $worst_pct
      set worst_pct = "$&pct"
    end
  else
    set failc = 1
  end
end
if $failf = 1
  echo "error: oeq_fall_ns not given (a run's OEQ figure failed)"
else
  echo "oeq_fall_ns = $worst_fall"
end
if $failc = 1
  echo "error: min_clk_high_pct not given (a run's CLK figure failed)"
else
  echo "min_clk_high_pct = $worst_pct"
end
.endc
.end
