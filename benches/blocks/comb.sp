* comb: raplock_comb and raplock_buf driven by fourteen ideal ring phases, gate opening and closing at 32 MHz, CNT at 1.35 x and 0.74 x
* The phases stop after 18 periods (P low, N high) at 562 ns, so OE falling at 600 ns is closed by
* the clock-free clear alone. Runs 2 and 3 keep OE low and check that CNT runs at 7 f.
.param vdd=1.8
.param fph=32e6 tlin=1.25n np=18
.param tp={1/fph} tu={1/fph/14}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options reltol=1e-4
.include cells/raplock_comb.spice
.include cells/raplock_buf.spice

VDD vdd 0 {vdd}
VIC vdd vddc 0          $ ammeter: combiner
VIB vdd vddb 0          $ ammeter: buffer and clock gate

* ring phases: delay (8 i mod 14) T/14 -> 0, 8, 2, 10, 4, 12, 6 units for i = 0..6
VP0 p0s 0 PULSE(0 {vdd} {0*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VP1 p1s 0 PULSE(0 {vdd} {8*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VP2 p2s 0 PULSE(0 {vdd} {2*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VP3 p3s 0 PULSE(0 {vdd} {10*tu} {tlin} {tlin} {tp/2-tlin} {tp} {np})
VP4 p4s 0 PULSE(0 {vdd} {4*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VP5 p5s 0 PULSE(0 {vdd} {12*tu} {tlin} {tlin} {tp/2-tlin} {tp} {np})
VP6 p6s 0 PULSE(0 {vdd} {6*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VN0 n0s 0 PULSE({vdd} 0 {0*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VN1 n1s 0 PULSE({vdd} 0 {8*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VN2 n2s 0 PULSE({vdd} 0 {2*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VN3 n3s 0 PULSE({vdd} 0 {10*tu} {tlin} {tlin} {tp/2-tlin} {tp} {np})
VN4 n4s 0 PULSE({vdd} 0 {4*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
VN5 n5s 0 PULSE({vdd} 0 {12*tu} {tlin} {tlin} {tp/2-tlin} {tp} {np})
VN6 n6s 0 PULSE({vdd} 0 {6*tu}  {tlin} {tlin} {tp/2-tlin} {tp} {np})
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
VPD pds 0 0
RPD pds pd 200
VOE oes 0 PWL(0 0 150n 0 150.2n {vdd} 400n {vdd} 400.2n 0 470n 0 470.2n {vdd} 600n {vdd} 600.2n 0)
ROE oes oe 200

XC vddc 0 pd p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 outp outn raplock_comb
XB vddb 0 pd oe outp outn clk cnt oeq raplock_buf
CWOUTP outp 0 2f
CWOUTN outn 0 2f
CLCLK clk 0 100f
CLCNT cnt 0 40f
CLOEQ oeq 0 5f

.save v(vdd) v(clk) v(cnt) v(oeq) v(outp) v(outn) v(oe) i(VIC) i(VIB) v(p0) v(n0) v(xb.x) v(xb.ao)

.control
set num_threads=1
set measoutfile=/dev/null
* ------------------------------------------------------------------ run 1: 32 MHz
tran 50p 700n
let vh = 0.5*v(vdd)[0]
* ungated frequency and CLK duty over 40 periods while open (200..390 ns)
let t1 = -1
let t41 = -1
meas tran t1 when v(clk)=$&vh rise=1 td=200n
meas tran t41 when v(clk)=$&vh rise=41 td=200n
let per = (t41 - t1)/40
let f_clk_mhz = 1e-6/per
let k = 1
let hsum = 0
while k <= 40
  let tr = -1
  let tf = -1
  meas tran tr when v(clk)=$&vh rise=$&k td=200n
  meas tran tf when v(clk)=$&vh fall=1 td=$&tr
  let hsum = hsum + (tf - tr)
  let k = k + 1
end
let duty_pct = 100*hsum/40/per
* differential swing of the combiner (peak to peak of OUTP-OUTN) and its common mode
let vd = v(outp) - v(outn)
let vcm = 0.5*(v(outp) + v(outn))
meas tran dmax max vd from=200n to=390n
meas tran dmin min vd from=200n to=390n
meas tran cm avg vcm from=200n to=390n
let swing_pp_mv = 1000*(dmax - dmin)
let vcm_mv = 1000*cm
* currents while open (CLK running into 100 fF), and with OE low (CNT running)
meas tran icomb avg i(VIC) from=200n to=390n
meas tran ibuf avg i(VIB) from=200n to=390n
meas tran ibuflo avg i(VIB) from=60n to=140n
let comb_current_ua = 1e6*icomb
let buf_current_ua = 1e6*ibuf
let buf_current_oe_low_ua = 1e6*ibuflo
* first CLK pulse after OE rises, and no runt before it
let tfr = -1
let tff = -1
meas tran tfr when v(clk)=$&vh rise=1 td=150n
meas tran tff when v(clk)=$&vh fall=1 td=$&tfr
let first_pulse_pct = 100*(tff - tfr)/per
let tfrm = tfr - 0.3e-9
meas tran runt1 max v(clk) from=150n to=$&tfrm
let open_ns = 1e9*(tfr - 150e-9)
* gate state and CNT held while open
let toq1 = -1
let toq2 = -1
meas tran toq1 when v(oeq)=$&vh rise=1 td=150n
meas tran toq2 when v(oeq)=$&vh fall=1 td=150n
let c = v(cnt) gt vh
let tt = time
let win = (tt gt toq1) * (tt lt toq2)
let n = length(c)
let nm1 = n - 1
let nm2 = n - 2
let e = (c[1,$&nm1] - c[0,$&nm2]) gt 0.5
let ew = e * win[1,$&nm1]
let cnt_edges_while_oe = mean(ew)*length(ew)
* closing with the clock running (OE falls at 400 ns): the last CLK pulse is full, then CLK stays low
let close_ns = 1e9*(toq2 - 400e-9)
let tlr = -1
meas tran tlr when v(clk)=$&vh rise=1 td=400n
let tlast = tlr
let k = 2
while k <= 6
  let tx = 1
  meas tran tx when v(clk)=$&vh rise=$&k td=400n
  if tx < toq2
    let tlast = tx
  end
  let k = k + 1
end
let tlf = -1
meas tran tlf when v(clk)=$&vh fall=1 td=$&tlast
let last_pulse_pct = 100*(tlf - tlast)/per
let tlf2 = tlf + 0.5e-9
meas tran runt2 max v(clk) from=$&tlf2 to=465n
* clock-free close: phases held from 562 ns, OE falls at 600 ns
let toq3 = -1
meas tran toq3 when v(oeq)=$&vh fall=1 td=600n
let oeq_fall_ns = 1e9*(toq3 - 600e-9)
meas tran runt3 max v(clk) from=580n to=700n
echo "f_clk_mhz = $&f_clk_mhz"
echo "duty_pct = $&duty_pct"
echo "swing_pp_mv = $&swing_pp_mv"
echo "vcm_mv = $&vcm_mv"
echo "first_pulse_pct = $&first_pulse_pct"
echo "open_ns = $&open_ns"
echo "runt_before_first_v = $&runt1"
echo "cnt_edges_while_oe = $&cnt_edges_while_oe"
echo "close_ns = $&close_ns"
echo "last_pulse_pct = $&last_pulse_pct"
echo "runt_after_close_v = $&runt2"
echo "oeq_fall_ns = $&oeq_fall_ns"
echo "clk_max_stopped_v = $&runt3"
echo "comb_current_ua = $&comb_current_ua"
echo "buf_current_ua = $&buf_current_ua"
echo "buf_current_oe_low_ua = $&buf_current_oe_low_ua"
* ------------------------------------------------------------------ runs 2 and 3: 1.35 x and 0.74 x
* OE low until 150 ns: CNT must run at 7 fph (the pair never holds, the buffer keeps up)
alterparam fph=43.2e6
alterparam np=1000
reset
tran 50p 140n
let vh = 0.5*v(vdd)[0]
let c1 = -1
let c11 = -1
let cf = -1
meas tran c1 when v(cnt)=$&vh rise=1 td=90n
meas tran c11 when v(cnt)=$&vh rise=11 td=90n
meas tran cf when v(cnt)=$&vh fall=1 td=$&c1
let f_cnt_1p35_mhz = 1e-6*10/(c11 - c1)
let cnt_duty_1p35_pct = 100*(cf - c1)*10/(c11 - c1)
let toggle_1p35_err_pct = 100*abs(f_cnt_1p35_mhz/(7*43.2) - 1)
echo "f_cnt_1p35_mhz = $&f_cnt_1p35_mhz"
echo "toggle_1p35_err_pct = $&toggle_1p35_err_pct"
echo "cnt_duty_1p35_pct = $&cnt_duty_1p35_pct"
alterparam fph=23.7e6
reset
tran 50p 145n
let vh = 0.5*v(vdd)[0]
let c1 = -1
let c11 = -1
let cf = -1
meas tran c1 when v(cnt)=$&vh rise=1 td=60n
meas tran c11 when v(cnt)=$&vh rise=11 td=60n
meas tran cf when v(cnt)=$&vh fall=1 td=$&c1
let f_cnt_0p74_mhz = 1e-6*10/(c11 - c1)
let cnt_duty_0p74_pct = 100*(cf - c1)*10/(c11 - c1)
let toggle_0p74_err_pct = 100*abs(f_cnt_0p74_mhz/(7*23.7) - 1)
echo "f_cnt_0p74_mhz = $&f_cnt_0p74_mhz"
echo "toggle_0p74_err_pct = $&toggle_0p74_err_pct"
echo "cnt_duty_0p74_pct = $&cnt_duty_0p74_pct"
.endc
.end
