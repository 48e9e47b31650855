* wake: raplock with its logic in the loop, from EN rising to locked, then the power-down tail
.param vdd=1.8
.param tref=31.25n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/raplock_std.spice
.include cells/raplock_dac.spice
.include cells/raplock_ring.spice
.include cells/raplock_comb.spice
.include cells/raplock_buf.spice
.include cells/raplock.spice

VDD vdd 0 {vdd}
* bench bias: 10 uA into IBIAS from its own supply, 10 Mohm in parallel (not counted in I(VDD))
VBS vbs 0 {vdd}
IBIAS vbs ibias pwl(0 10u 6.03u 10u 6.04u 0)
RBIAS vbs ibias 10meg
* REF: 32 MHz, 50% duty, 0.5 ns edges, through 500 ohm; first rising edge at 5 ns
* (through a behavioural stop: after 6.013 us, a quarter period into its last high phase, REF
* holds high; the bench's source, not part of the IP)
VREF refrun 0 pulse(0 {vdd} 5n 0.5n 0.5n {tref/2-0.5n} {tref})
BREF refsrc 0 v = time < {5n+192*tref+tref/4} ? v(refrun) : {vdd}
RREF refsrc ref 500
* EN rises at 50 ns, at an arbitrary phase of REF, and falls at 6.06 us in the tail
VEN en 0 pwl(0 0 50n 0 50.5n {vdd} 6.06u {vdd} 6.0605u 0)

XDUT vdd 0 ibias ref pd pre inj_en oe t0 t1 t2 t3 t4 t5 clk cnt oeq raplock
* loads: CLK drives the clock tree's root; CNT the counters' 16 clock pins and wire; OEQ one gate
CCLK clk 0 100f
CCNT cnt 0 40f
COEQ oeq 0 5f

* the logic
ABRIN [ref en cnt oeq] [d_ref d_en d_cnt d_oeq] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
ACTRL [d_ref d_en d_cnt d_oeq] [d_pd d_pre d_inj d_oe d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_ready d_calok] ctrl
.model ctrl d_cosim(simulation="$ROOT/build/cosim/raplock_ctrl_cosim.so" delay=300p)
ABROUT [d_pd d_pre d_inj d_oe d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [pd pre inj_en oe t5 t4 t3 t2 t1 t0] bridge_out
* READY and CAL_OK are recorded only; they drive nothing in the IP
ABRREC [d_ready d_calok] [ready cal_ok] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* ngspice cuts the truncation tolerance trtol from 7 to 1 whenever an XSPICE device is present,
* which put about twice the time points into this deck as into the same circuit without the
* logic (notes/wake-runtime.md); xtrtol=7 keeps the analog default. The logic reads CNT and REF
* at the analog time points either way. tran's step (1 ns) is no cap on the time step in practice:
* the edges set it.
.options reltol=1e-4 xtrtol=7 klu
.save v(en) v(pd) v(xdut.p0) v(ref) v(cnt) v(clk) v(oeq) v(pre) v(inj_en) v(oe) v(ready) v(cal_ok) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vdd)
* uic: no operating point. At ff_cold every operating-point method failed (gmin and source
* stepping) and ngspice's transient operating point ran for over 20 minutes without ending; from
* all nodes at 0 V the logic's power-up PD (EN low) presets the ring, clears the buffer's latches
* and holds the dac off, all within the 50 ns before EN rises.
.tran 1n 6.6u uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
let ivdd = -i(vdd)
wrdata wake.dat v(en) v(pd) v(xdut.p0) v(ref) v(cnt) v(clk) v(oeq) v(pre) v(inj_en) v(oe) v(ready) v(cal_ok) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) ivdd
.endc
.end
