* raplock_ring block bench: free-running frequency at codes 0, 32, 63 from the PD preset, start-up
* time into the fundamental mode, ring supply current at code 32, power-down current.
* Run from /work/main:  ngspice -b benches/blocks/ring.sp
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
VPDL pdl 0 PWL(0 {vdd} 40n {vdd} 40.4n 0)
VPDBL pdbl 0 PWL(0 0 40n 0 40.4n {vdd})

* ---- logic inputs: PD falls at t0 = 40.2 ns (0.4 ns edge, 500 ohm driver); PRE, INJ_EN low
VPD pds 0 PWL(0 {vdd} 40n {vdd} 40.4n 0)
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

.save v(vdd) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(n0) v(vbn) v(vbp) i(vdd)

.control
set num_threads=1
* supply and mid-rail threshold, read from the deck's own supply after the first run
let vdv = 1.8
let vh = 0.9
let t0 = 40.2e-9
* codes 0, 32, 63: I_dac = IBIAS*(92+code)/124 with IBIAS = 10 uA
compose idacs values 7.419355e-6 10.0e-6 12.500e-6
compose fres values 0 0 0
compose ires values 0 0 0
compose sres values 0 0 0
let sres[0] = -1
let sres[1] = -1
let sres[2] = -1
let pdcur = 0
let bset = -1
let ic = 0
while ic < 3
  let idc = idacs[ic]
  alter IDN dc = $&idc
  alter IDP dc = $&idc
  tran 0.05n 2000n
  meas tran vdm find v(vdd) at=1n
  let vdv = vdm
  let vh = vdm / 2
  * ---- power-down current (stand-in off), from the transient, 20..40 ns
  if ic = 1
    meas tran ipd avg i(vdd) from=20n to=40n
    let pdcur = -ipd
  end
  * ---- bias (stand-in) settling after PD: VBN and VBP within 5 mV of their final values
  if ic = 1
    meas tran vbnf find v(vbn) at=1900n
    meas tran vbpf find v(vbp) at=1900n
    let vbn99 = vbnf - 5m
    let vbp99 = vbpf + 5m
    meas tran tbn when v(vbn)=$&vbn99 rise=1
    meas tran tbp when v(vbp)=$&vbp99 fall=1
    let tbx = tbn
    if tbp > tbn
      let tbx = tbp
    end
    let bset = (tbx - t0) * 1e9
  end
  * ---- period over rises 10..26 of P0 (16 periods, start-up long over)
  let ta = -1
  let tb = -1
  meas tran ta when v(p0)=$&vh rise=10
  meas tran tb when v(p0)=$&vh rise=26
  if ta < 0 or tb < 0
    echo "ERROR: P0 did not reach 26 rising edges"
  else
    let tf = (tb - ta) / 16
    let fres[ic] = 1e-6 / tf
    meas tran iavg avg i(vdd) from=$&ta to=$&tb
    let ires[ic] = -iavg
    * ---- start-up: first P0 period k from which every period to rise 26 is fundamental:
    * ---- within 1% of tf, P2 P4 P6 P1 P3 P5 rising once each in that order inside it, N0 opposite P0
    let lastbad = 0
    let k = 1
    while k < 26
      set ks = $&k
      let kn = k + 1
      set kns = $&kn
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(p0)=$&vh rise=$ks
      meas tran t2 when v(p0)=$&vh rise=$kns
      let good = 1
      if t1 < 0 or t2 < 0
        let good = 0
      else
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
      end
      if good = 0
        let lastbad = k
      end
      let k = k + 1
    end
    if lastbad < 25
      let kg = lastbad + 1
      set kgs = $&kg
      meas tran tg when v(p0)=$&vh rise=$kgs
      let sres[ic] = (tg - t0) * 1e9
    end
  end
  let ic = ic + 1
end
let span0 = 100 * (fres[0] / fres[1] - 1)
let span63 = 100 * (fres[2] / fres[1] - 1)
let fc0 = fres[0]
let fc32 = fres[1]
let fc63 = fres[2]
let st0 = sres[0]
let st32 = sres[1]
let st63 = sres[2]
echo "f_code0_mhz = $&fc0"
echo "f_code32_mhz = $&fc32"
echo "f_code63_mhz = $&fc63"
echo "span_code0_pct = $&span0"
echo "span_code63_pct = $&span63"
echo "start_code0_ns = $&st0"
echo "start_ns = $&st32"
echo "start_code63_ns = $&st63"
let iua = ires[1] * 1e6
echo "ring_current_ua = $&iua"
echo "bias_settle_ns = $&bset"
let i0 = ires[0] * 1e6
let i63 = ires[2] * 1e6
echo "ring_current_code0_ua = $&i0"
echo "ring_current_code63_ua = $&i63"
let pdn = pdcur * 1e9
echo "pd_current_na = $&pdn"
.endc
.end
