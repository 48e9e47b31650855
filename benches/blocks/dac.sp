* raplock_dac block bench: I_dac against code (both mirrors), LSB, DNL, settling
* after every code step and after PD falls, supply current; power-down current.
* Run from the repository root: ngspice -b benches/blocks/dac.sp
* Run 1 counts the code up 0..63 then wraps 63 -> 0; run 2 counts down 63..0 then
* wraps 0 -> 63; run 3 holds PD high with the bias source off for 2 us.
* PD falls at 100 ns with the bias already on (code 0 in run 1, 63 in run 2).
* Note: wrdata writes I_dac against code to /tmp/dac (scratch, not the repository).
.param vdd=1.8
.param dir=0 pdrun=0
.param hold=150n tr0=400n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include cells/raplock_dac.spice
.options reltol=1e-4

VDD vdd 0 {vdd}
* IBIAS: 10 uA into the pin, 10 Mohm in parallel (off in run 3)
IB 0 ibias {10u*(1-pdrun)}
RB ibias 0 10Meg
* PD from the logic (0.3 ns edges, 1 kohm driver): high until 100 ns (run 3: always)
VPD pds 0 PWL(0 {vdd} 100n {vdd} 100.3n {vdd*pdrun})
RPD pds pd 1k
* T0..T5: a binary counter, one step every hold from tr0 (dir=1: inverted, counting down)
VT0 t0s 0 PULSE({vdd*dir} {vdd*(1-dir)} {tr0+hold}  0.3n 0.3n {hold-0.3n}  {2*hold})
VT1 t1s 0 PULSE({vdd*dir} {vdd*(1-dir)} {tr0+2*hold} 0.3n 0.3n {2*hold-0.3n} {4*hold})
VT2 t2s 0 PULSE({vdd*dir} {vdd*(1-dir)} {tr0+4*hold} 0.3n 0.3n {4*hold-0.3n} {8*hold})
VT3 t3s 0 PULSE({vdd*dir} {vdd*(1-dir)} {tr0+8*hold} 0.3n 0.3n {8*hold-0.3n} {16*hold})
VT4 t4s 0 PULSE({vdd*dir} {vdd*(1-dir)} {tr0+16*hold} 0.3n 0.3n {16*hold-0.3n} {32*hold})
VT5 t5s 0 PULSE({vdd*dir} {vdd*(1-dir)} {tr0+32*hold} 0.3n 0.3n {32*hold-0.3n} {64*hold})
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k

XDUT vdd 0 pd ibias t0 t1 t2 t3 t4 t5 vbp vbn raplock_dac

* the load and test pfets take their source from VDDL (same voltage), so that I(VDD)
* is the block's own current
VDDL vddl 0 {vdd}
* load: the ring's 14 NMOS and 14 PMOS starve devices (w=4 l=2, drains held mid-rail,
* so they sit in saturation as in the ring), plus 2 fF of wire on each bias line
VMID mid 0 {vdd/2}
XLN1  mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN2  mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN3  mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN4  mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN5  mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN6  mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN7  mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN8  mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN9  mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN10 mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN11 mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN12 mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN13 mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN14 mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP1  mid vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP2  mid vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP3  mid vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP4  mid vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP5  mid vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP6  mid vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP7  mid vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP8  mid vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP9  mid vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP10 mid vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP11 mid vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP12 mid vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP13 mid vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP14 mid vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWN vbn 0 2f
CWP vbp 0 2f
* test mirrors: I_dac read as the drain current of one w=2 l=2 copy, drain at 0.9 V
VTN tn 0 0.9
XTN tn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VTP tp 0 0.9
XTP tp vbp vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tstep 0.5 ns caps the step (ngspice: min(tstep, span/50)): the settling figures are
* read from samples (last sample outside the band), so they are good to 0.5 ns
.tran 0.5n 10.3u
.save v(vdd) v(vbn) v(vbp) i(VDD) i(VTN) i(VTP)

.control
set num_threads=1
let vddv = 1.8
* ---------------- runs 1 and 2: code up, code down ----------------
set worst_settle = 0
set worst_dnl = 0
foreach dirv 0 1
  alterparam dir=$dirv
  reset
  run
  let vddv = v(vdd)[0]
  * currents at the end of each code's hold (code c from tr0+c*hold; code 0 from PD's fall)
  let inn = vector(64)
  let ipp = vector(64)
  let c = 0
  while c < 64
    let ts = 400e-9 + (c+1)*150e-9 - 2e-9
    meas tran xn find i(VTN) at=$&ts
    meas tran xp find i(VTP) at=$&ts
    if $dirv = 0
      let k = c
    else
      let k = 63 - c
    end
    let inn[k] = -xn
    let ipp[k] = xp
    let c = c + 1
  end
  * DNL over the 63 steps (end-point LSB), both mirrors
  let lsbn = (inn[63]-inn[0])/63
  let lsbp = (ipp[63]-ipp[0])/63
  let dn = 0
  let c = 1
  while c < 64
    let d1 = abs((inn[c]-inn[c-1])/lsbn - 1)
    let d2 = abs((ipp[c]-ipp[c-1])/lsbp - 1)
    if d1 > dn
      let dn = d1
    end
    if d2 > dn
      let dn = d2
    end
    let c = c + 1
  end
  echo "dnl_max_lsb_dir$dirv = $&dn"
  if dn > $worst_dnl
    set worst_dnl = "$&dn"
  end
  * settling: last sample outside +/-0.1% of the final gate drive (VGS of VBN, VSG of
  * VBP, final = value at the end of the hold) after each code step, and after PD falls
  let sw = 0
  let c = 0
  while c < 65
    if c = 0
      let t1 = 100.3e-9
      let t2 = 400e-9 + 150e-9 - 2e-9
    else
      let t1 = 400e-9 + c*150e-9
      let t2 = t1 + 150e-9 - 2e-9
    end
    if c = 64
      let t2 = 10.3e-6 - 2e-9
    end
    meas tran fn find v(vbn) at=$&t2
    meas tran fp find v(vbp) at=$&t2
    let tol_n = 1e-3*fn
    let tol_p = 1e-3*(vddv - fp)
    let win = (time gt t1) * (time lt t2)
    let bn = (abs(v(vbn)-fn) gt tol_n) * win
    let bp = (abs(v(vbp)-fp) gt tol_p) * win
    let tl = vecmax(bn*time)
    let tlp = vecmax(bp*time)
    if tlp > tl
      let tl = tlp
    end
    let st = 0
    if tl > t1
      let st = (tl - t1)*1e9
    end
    if c = 0
      echo "settle_pd_ns_dir$dirv = $&st"
    else
      if st > sw
        let sw = st
      end
    end
    if c = 32
      echo "settle_msb_ns_dir$dirv = $&st"
    end
    if c = 64
      echo "settle_wrap_ns_dir$dirv = $&st"
    end
    let c = c + 1
  end
  echo "settle_max_ns_dir$dirv = $&sw"
  if sw > $worst_settle
    set worst_settle = "$&sw"
  end
  * block supply current (IBIAS comes from the bench, not VDD): code 32 and the top code
  let ta = 400e-9 + 33*150e-9 - 100e-9
  let tb = 400e-9 + 33*150e-9 - 2e-9
  meas tran i32 avg i(VDD) from=$&ta to=$&tb
  let ta = 400e-9 + 64*150e-9 - 100e-9
  let tb = 400e-9 + 64*150e-9 - 2e-9
  meas tran iend avg i(VDD) from=$&ta to=$&tb
  if $dirv = 0
    let idac_code0_ua = 1e6*inn[0]
    let idac_code32_ua = 1e6*inn[32]
    let idac_code63_ua = 1e6*inn[63]
    let idacp_code0_ua = 1e6*ipp[0]
    let idacp_code32_ua = 1e6*ipp[32]
    let idacp_code63_ua = 1e6*ipp[63]
    let lsb_code0_pct = 100*(inn[1]-inn[0])/inn[0]
    let lsb_code32_pct = 100*(inn[32]-inn[31])/inn[32]
    let lsb_code63_pct = 100*(inn[63]-inn[62])/inn[63]
    let pn_mismatch_pct = 100*(ipp[32]-inn[32])/inn[32]
    let idd_code32_ua = -1e6*i32
    let idd_code63_ua = -1e6*iend
    echo "idac_code0_ua = $&idac_code0_ua"
    echo "idac_code32_ua = $&idac_code32_ua"
    echo "idac_code63_ua = $&idac_code63_ua"
    echo "idacp_code0_ua = $&idacp_code0_ua"
    echo "idacp_code32_ua = $&idacp_code32_ua"
    echo "idacp_code63_ua = $&idacp_code63_ua"
    echo "lsb_code0_pct = $&lsb_code0_pct"
    echo "lsb_code32_pct = $&lsb_code32_pct"
    echo "lsb_code63_pct = $&lsb_code63_pct"
    echo "pn_mismatch_pct = $&pn_mismatch_pct"
    echo "idd_code32_ua = $&idd_code32_ua"
    echo "idd_code63_ua = $&idd_code63_ua"
    wrdata /tmp/dac/idac_code.txt inn ipp
  end
end
echo "dnl_max_lsb = $worst_dnl"
echo "settle_ns = $worst_settle"
* ---------------- run 3: PD high, IBIAS off, 2 us ----------------
alterparam dir=0
alterparam pdrun=1
reset
tran 0.5n 2u
meas tran ipd avg i(VDD) from=0.2u to=2u
let pd_current_ua = -1e6*ipd
echo "pd_current_ua = $&pd_current_ua"
.endc
.end
