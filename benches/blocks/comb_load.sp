* comb_load: the gate capacitance that one combiner switch puts on its ring phase (A0), tt, 27 C,
* from cells/raplock_comb.spice. A0 is swept over the rail with three A and three B switches on,
* as in the running combiner; the switch's cgg is read at each point and averaged over the sweep
* (the charge it takes from the phase over a full swing, divided by the swing).
* Run from the repository root: ngspice -b benches/blocks/comb_load.sp
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/raplock_comb.spice
VDD vdd 0 {vdd}
VPD pd 0 0
VA a0 0 0.9
VH hi 0 {vdd}
VL lo 0 0
XC vdd 0 pd a0 hi hi hi lo lo lo lo lo lo hi hi hi hi outp outn raplock_comb
.save v(a0) @m.xc.xmsa0.msky130_fd_pr__nfet_01v8[cgg]
.control
set num_threads=1
dc VA 0 1.8 0.05
let cgg = @m.xc.xmsa0.msky130_fd_pr__nfet_01v8[cgg]
let cgg_mean_ff = 1e15*mean(cgg)
let cgg_max_ff = 1e15*vecmax(cgg)
let cgg_min_ff = 1e15*vecmin(cgg)
echo "cgg_mean_ff = $&cgg_mean_ff"
echo "cgg_min_ff = $&cgg_min_ff"
echo "cgg_max_ff = $&cgg_max_ff"
.endc
.end
