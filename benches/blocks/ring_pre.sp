* raplock_ring PRE bench at code 32 (I_dac = 10 uA): the ring free-runs after PD, then INJ_EN and
* PRE rise on a REF rising edge, PRE is released on a REF edge two periods later. Prints the phase
* at which P0 first rises after the release and its locked phase (degrees of REF, from a REF rising
* edge), and the REF periods until every P0 period stays within 0.1% of T_ref, at d = 0, +2.5%, -2.5%.
* Run from /work/main:  ngspice -b benches/blocks/ring_pre.sp
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include cells/raplock_ring.spice
.options reltol=1e-4

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* ---- dac stand-in (the dac is not yet built): I_dac into an nfet w=2 l=2 diode (VBN) and out of a
* ---- pfet w=2 l=2 diode (VBP), per the bias contract
IDN vddb vbn 10u
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
IDP vbp 0 10u
XDP vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- logic: PD falls at 20 ns; INJ_EN and PRE rise together on a REF rising edge, PRE falls two
* ---- REF periods later on a REF edge (set per run; 0.4 ns edges, 500 ohm drivers)
VPD pds 0 PWL(0 {vdd} 20n {vdd} 20.4n 0)
RPD pds pd 500
VPRE pres 0 PULSE(0 0 20n 0.4n 0.4n 10n 20u)
RPRE pres pre 500
VEN ens 0 PULSE(0 0 20n 0.4n 0.4n 10n 20u)
REN ens injen 500
* ---- INJP in phase with REF, INJN its complement: ideal pulses, 0.5 ns edges, through 500 ohm
VIP ips 0 PULSE(0 0 20n 0.5n 0.5n 15n 31n)
VIN ins 0 PULSE(0 0 20n 0.5n 0.5n 15n 31n)
RIP ips injp 500
RIN ins injn 500

XR vdd 0 pd pre vbp vbn injp injn injen p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 raplock_ring

* ---- load on every phase: 10 fF phase wire and one combiner switch gate (nfet w=1 l=0.15, drain 1.2 V)
VDL dl 0 1.2
.subckt ringload a dl
CPW a 0 10f
XSW dl a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ringload
XLP0 p0 dl ringload
XLP1 p1 dl ringload
XLP2 p2 dl ringload
XLP3 p3 dl ringload
XLP4 p4 dl ringload
XLP5 p5 dl ringload
XLP6 p6 dl ringload
XLN0 n0 dl ringload
XLN1 n1 dl ringload
XLN2 n2 dl ringload
XLN3 n3 dl ringload
XLN4 n4 dl ringload
XLN5 n5 dl ringload
XLN6 n6 dl ringload

.save v(vdd) v(p0) v(n0) v(pre) v(ips) i(vdd)

.control
set num_threads=1
* supply and mid-rail threshold, read from the deck's own supply after the first run
let vdv = 1.8
let vh = 0.9
* release edge: 0 = REF rising edge, 1 = REF falling edge
let relfall = 0
* vectors made before the first tran live in the constants plot and survive every later run
let f0 = 0
let id = 0
let d = 0
let tr = 0
let pw = 0
let tdl = 0
let tdl2 = 0
let ton = 0
let trel = 0
let ppw = 0
let tstop = 0
let trelm = 0
let ph1 = 0
let phl = 0
let nref = 0
let lastbad = 0
let k = 0
let kn = 0
let tprev = 0
let dp = 0
compose dl values 0 0.025 0.025
let dl[2] = -0.025
* ---- free-running f0, INJ_EN low
tran 0.05n 1000n
meas tran vdm find v(vdd) at=1n
let vdv = vdm
let vh = vdm / 2
let ta = -1
let tb = -1
meas tran ta when v(p0)=$&vh rise=10
meas tran tb when v(p0)=$&vh rise=26
if ta < 0 or tb < 0
  echo "ERROR: free-running measure failed"
end
let f0 = 16 / (tb - ta)
let id = 0
while id < 3
  let d = dl[id]
  let tr = 1 / (f0 * (1 + d))
  let pw = tr / 2 - 0.5n
  let tdl = 20n
  alter @VIP[pulse] = [ 0 $&vdv $&tdl 0.5n 0.5n $&pw $&tr ]
  let tdl2 = 20n + tr / 2
  alter @VIN[pulse] = [ 0 $&vdv $&tdl2 0.5n 0.5n $&pw $&tr ]
  * INJ_EN and PRE rise on REF rising edge 10 (mid-edge at tdl + 10 tr + 0.25 ns)
  let ton = tdl + 10 * tr + 0.05n
  let trel = tdl + 12 * tr + 0.05n + relfall * tr / 2
  let ppw = trel - ton - 0.4n
  alter @VEN[pulse] = [ 0 $&vdv $&ton 0.4n 0.4n 10u 20u ]
  alter @VPRE[pulse] = [ 0 $&vdv $&ton 0.4n 0.4n $&ppw 20u ]
  let tstop = trel + 50 * tr
  tran 0.05n $&tstop
  let trelm = trel + 0.2n
  * P0 rises after the release: first-rise phase, periods, settling
  let t1 = -1
  meas tran t1 when v(p0)=$&vh rise=1 td=$&trelm
  let ph1 = 360 * (t1 - trelm + 0.2n + relfall * tr / 2) / tr
  let lastbad = 0
  let k = 1
  let tprev = t1
  while k < 46
    set ks = $&k
    let kn = k + 1
    set kns = $&kn
    let tx = -1
    meas tran tx when v(p0)=$&vh rise=$kns td=$&trelm
    if tx < 0
      let lastbad = 99
      let k = 99
    else
      if abs((tx - tprev) / tr - 1) > 1e-3
        let lastbad = k
      end
      let tprev = tx
      let k = k + 1
    end
  end
  * locked phase of the last P0 rise against the last REF rising edge before it (mid-edge)
  let nref = floor((tprev - tdl - 0.25n) / tr)
  let phl = 360 * (tprev - tdl - 0.25n - nref * tr) / tr
  let dp = 100 * d
  echo "pre_d_pct = $&dp first_rise_phase_deg = $&ph1 locked_phase_deg = $&phl settle_ref_periods = $&lastbad"
  if id = 0
    echo "pre_settle_d0_periods = $&lastbad"
    echo "pre_first_phase_d0_deg = $&ph1"
    echo "pre_locked_phase_d0_deg = $&phl"
  end
  if id = 1
    echo "pre_settle_dplus_periods = $&lastbad"
  end
  if id = 2
    echo "pre_settle_dminus_periods = $&lastbad"
  end
  let id = id + 1
end
.endc
.end
