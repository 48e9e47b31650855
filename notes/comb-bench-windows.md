# comb bench: the 1.35 x and 0.74 x toggling checks failed to measure (bench, not circuit)

Seen: benches/blocks/comb.sp, tt, first runs: f_cnt_1p35_mhz and f_cnt_0p74_mhz empty or negative,
"measure c21 out of interval". A scratch run of the same stimulus showed CNT at 302.4 MHz.

Cause: two bench faults. The OE stimulus rises at 150 ns in every run, so CNT is (rightly) held low
after that, and the 20-period windows reached past it; and figures computed after a later `tran`
looked for vectors of the previous plot.

Fix: 10-period windows ending before 150 ns (from 90 ns at 1.35 x, from 60 ns at 0.74 x), each
run's figures computed and echoed before the next `reset`. Now 302.4 MHz and 165.9 MHz (7 f).
Also: tran's step argument caps ngspice's step (TMAX defaults to the smaller of tstep and
tstop/50); 5 ps made run 1 take 95 s, 50 ps takes about 25 s with the same figures.
