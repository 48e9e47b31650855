* raplock_ring injection bench at code 32 (I_dac = 10 uA): free-running f0 with INJ_EN low, the
* shift when INJ_EN rises with INJP/INJN static low, and the lock range found by bisection on the
* REF frequency f_ref = f0 * (1 + d). Locked: after settling, the P0 rising edges of two consecutive
* 16-period windows each span exactly 16 REF periods (within 0.1%; a slipped cycle gives 6%).
* Run from /work/main:  ngspice -b benches/blocks/ring_lock.sp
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

* ---- logic: PD falls at 20 ns; INJ_EN set per run (0.4 ns edge, 500 ohm driver)
VPD pds 0 PWL(0 {vdd} 20n {vdd} 20.4n 0)
RPD pds pd 500
VPRE pre 0 0
VEN ens 0 0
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

.save v(vdd) v(p0) v(n0) v(injp) i(vdd)

.control
set num_threads=1
* supply and mid-rail threshold, read from the deck's own supply after the first run
let vdv = 1.8
let vh = 0.9
* vectors made before the first tran live in the constants plot and survive every later run
compose lres values 0 0
let f0 = 0
let f1 = 0
let shift = 0
let f0m = 0
let nref = 0
let is = 0
let sg = 0
let dlo = 0
let dhi = 0
let it = 0
let d = 0
let tr = 0
let pw = 0
let tdl = 0
let tdl2 = 0
let tstop = 0
let w1 = 0
let w2 = 0
let w3 = 0
let locked = 0
let dp = 0
* ---- free-running, INJ_EN low
tran 0.05n 1000n
meas tran vdm find v(vdd) at=1n
let vdv = vdm
let vh = vdm / 2
let ta = -1
let tb = -1
meas tran ta when v(p0)=$&vh rise=10
meas tran tb when v(p0)=$&vh rise=26
let f0 = 16 / (tb - ta)
* ---- INJ_EN high, INJP/INJN static low: only the switch turns on
alter VEN dc = $&vdv
tran 0.05n 1000n
let tc = -1
let td = -1
meas tran tc when v(p0)=$&vh rise=10
meas tran td when v(p0)=$&vh rise=26
let f1 = 16 / (td - tc)
if ta < 0 or tb < 0 or tc < 0 or td < 0
  echo "ERROR: free-running measure failed"
end
let shift = 100 * abs(f1 / f0 - 1)
let f0m = f0 / 1e6
echo "f0_code32_mhz = $&f0m"
echo "shift_pct = $&shift"

* ---- lock range: INJ_EN high; bisection on d, each side
let nref = 72

let is = 0
while is < 2
  let sg = 1 - 2 * is
  let dlo = 0
  let dhi = 0.64
  let it = 0
  while it < 7
    if it = 0
      let d = dhi
    else
      let d = (dlo + dhi) / 2
    end
    let tr = 1 / (f0 * (1 + sg * d))
    let pw = tr / 2 - 0.5n
    let tdl = 20n
    alter @VIP[pulse] = [ 0 $&vdv $&tdl 0.5n 0.5n $&pw $&tr ]
    let tdl2 = 20n + tr / 2
    alter @VIN[pulse] = [ 0 $&vdv $&tdl2 0.5n 0.5n $&pw $&tr ]
    let tstop = 20n + nref * tr
    tran 0.05n $&tstop
    let w1 = tstop - 34 * tr
    let w2 = tstop - 18 * tr
    let w3 = tstop - 2 * tr
    let e1 = -1
    let e2 = -1
    let e3 = -1
    meas tran e1 when v(p0)=$&vh rise=1 td=$&w1
    meas tran e2 when v(p0)=$&vh rise=1 td=$&w2
    meas tran e3 when v(p0)=$&vh rise=1 td=$&w3
    let locked = 0
    if e1 > 0 and e2 > 0 and e3 > 0
      if abs((e2 - e1) / (16 * tr) - 1) < 1e-3 and abs((e3 - e2) / (16 * tr) - 1) < 1e-3
        let locked = 1
      end
    end
    let dp = 100 * sg * d
    echo "lock_try d_pct = $&dp locked = $&locked"
    if it = 0 and locked = 1
      let dlo = dhi
      let it = 99
    end
    if it < 99
      if locked = 1
        let dlo = d
      else
        let dhi = d
      end
    end
    let it = it + 1
  end
  let lres[is] = 100 * dlo
  let is = is + 1
end
let lp = lres[0]
let lm = lres[1]
echo "lock_plus_pct = $&lp"
echo "lock_minus_pct = $&lm"
echo "inj_device = nfet_01v8 w=0.42 l=0.5 (one gate on INJP, one on INJN)"
.endc
.end
