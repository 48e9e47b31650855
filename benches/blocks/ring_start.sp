* raplock_ring start-up from all nodes equal: every P and N at vdd/2 (.ic), PD low from the start,
* code 32 (I_dac = 10 uA). Prints the mode reached, its period and when the fundamental mode holds
* (each P rising once per period in the order P0 P2 P4 P6 P1 P3 P5, N0 opposite P0, period within
* 1% of final), and whether P and N ever run in phase (the latch must break the symmetry).
* Run from /work/main:  ngspice -b benches/blocks/ring_start.sp
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include cells/raplock_ring.spice
.options reltol=1e-4

* ring supply (measured) and the dac stand-in's own supply (not counted in the ring's current)
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* ---- dac stand-in (the dac is not yet built): I_dac into an nfet w=2 l=2 diode (VBN) and out of a
* ---- pfet w=2 l=2 diode (VBP), per the bias contract; PD clamps VBN to VSS and VBP to VDD as the dac will
IDN vddb vbn 10u
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
IDP vbp 0 10u
XDP vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN vbn pdl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP vbp pdbl vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
VPDL pdl 0 0
VPDBL pdbl 0 {vdd}

* ---- logic inputs: PD, PRE, INJ_EN low from the start
VPD pds 0 0
RPD pds pd 500
VPRE pre 0 0
VEN injen 0 0
* INJP/INJN static low (what raplock_std gives while INJ_EN is low is irrelevant: the switch is off)
VIP injp 0 0
VIN injn 0 0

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

.ic v(p0)={vdd/2} v(p1)={vdd/2} v(p2)={vdd/2} v(p3)={vdd/2} v(p4)={vdd/2} v(p5)={vdd/2} v(p6)={vdd/2}
+ v(n0)={vdd/2} v(n1)={vdd/2} v(n2)={vdd/2} v(n3)={vdd/2} v(n4)={vdd/2} v(n5)={vdd/2} v(n6)={vdd/2}

.save v(vdd) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(n0) i(vdd)

.control
set num_threads=1
* supply and mid-rail threshold, read from the deck's own supply after the first run
let vdv = 1.8
let vh = 0.9
tran 0.05n 2000n
meas tran vdm find v(vdd) at=1n
let vdv = vdm
let vh = vdm / 2
let nr = 0
* count the P0 rises; the final period is taken over the last 16
let tf = -1
let k = 1
let tl = -1
while k < 200
  set ks = $&k
  let tx = -1
  meas tran tx when v(p0)=$&vh rise=$ks
  if tx < 0
    let k = 999
  else
    let tl = tx
    let nr = k
    let k = k + 1
  end
end
echo "p0_rises = $&nr"
if nr < 20
  echo "ERROR: fewer than 20 P0 rises"
  echo "start_equal_mode = 0"
else
  let ka = nr - 16
  set kas = $&ka
  meas tran ta when v(p0)=$&vh rise=$kas
  let tf = (tl - ta) / 16
  let tfn = tf * 1e9
  echo "equal_final_period_ns = $&tfn"
  * P0 against N0 over the last 16 periods: in phase shows as a small mean difference
  let dpnv = abs(v(p0) - v(n0))
  meas tran dpn avg dpnv from=$&ta to=$&tl
  echo "equal_mean_abs_p0_n0_v = $&dpn"
  * fundamental-mode test on every P0 period, as in ring.sp
  let lastbad = 0
  let k = 1
  while k < nr
    set ks = $&k
    let kn = k + 1
    set kns = $&kn
    meas tran t1 when v(p0)=$&vh rise=$ks
    meas tran t2 when v(p0)=$&vh rise=$kns
    let good = 1
    if abs((t2 - t1) / tf - 1) > 0.01
      let good = 0
    end
    let tprev = t1
    foreach nd p2 p4 p6 p1 p3 p5
      let tx = -1
      meas tran tx when v($nd)=$&vh rise=1 td=$&t1
      if tx < tprev or tx > t2
        let good = 0
      end
      let tprev = tx
    end
    let tq1 = t1 + (t2 - t1) / 4
    let tq3 = t1 + 3 * (t2 - t1) / 4
    meas tran vq1 find v(n0) at=$&tq1
    meas tran vq3 find v(n0) at=$&tq3
    meas tran pq1 find v(p0) at=$&tq1
    if vq1 > vh or vq3 < vh or pq1 < vh
      let good = 0
    end
    if good = 0
      let lastbad = k
    end
    let k = k + 1
  end
  if lastbad < nr - 1
    let kg = lastbad + 1
    set kgs = $&kg
    meas tran tg when v(p0)=$&vh rise=$kgs
    let tgn = tg * 1e9
    echo "start_equal_mode = 1"
    echo "start_equal_ns = $&tgn"
  else
    echo "start_equal_mode = 0"
    echo "start_equal_ns = -1"
  end
end
.endc
.end
