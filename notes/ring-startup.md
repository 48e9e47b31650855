# ring: start-up from PD misses the 150 ns aim through the bias rails

Seen: benches/blocks/ring.sp at tt prints start_ns = 162.9 ns at code 32 (178.4 ns at code 0, 131.1 ns
at code 63) against the 150 ns aim, while the same deck prints bias_settle_ns = 140.6 ns: the dac
stand-in's VBN and VBP reach 5 mV of their final values 141 ns after PD falls. Started with the bias
already on (ring_start.sp, all nodes equal, PD low from the start) the ring is in its fundamental
mode 52.6 ns after t = 0; released from PRE with the bias on (ring_pre.sp) it settles in 2 REF periods.

Cause: not the ring's own start but the bias. The 14 starve devices per rail (w=4 l=2, 8 um2 each
for matching and for 2*I_dac) put about 1 pF of gate on VBN and on VBP, which the stand-in's diode
charges from VSS (VDD) with I_dac alone (7.4 to 12.5 uA).

Fix (not in this block; for the dac and the integrator): the dac pre-charges VBN/VBP at PD release
(a short pulse from a larger diode current, or a switch that shares the rail with a replica node held
at the bias level during PD), or the sequencer's start-up wait (8 REF cycles, 250 ns) keeps covering
it. The ring's gate load cannot shrink without halving I per inverter against the contract.
Not yet shown: the start time with the real dac.

# startup: the all-equal start hung at ff_cold (operating point)

Seen: the sign-off run of the first circuit at five corners: benches/startup.sp at ff_cold
finished the runs from the PD preset (code 0: 160.8 ns, code 63: 151.8 ns) but the third run,
PD low from the start, never left its operating point: gmin and source stepping failed and
ngspice's transient operating point ran past the 10-minute time-out.

Cause: with PD low and nothing holding them, the fourteen ring nodes have no unique operating
point (the ring's all-equal state is an unstable equilibrium), and at ff_cold the strong latches
make it hard to find.

Fix: `.ic` holds every ring node at vdd/2 for the operating point and releases it at t = 0: the
same all-equal start, now well posed. ff_cold: 161.5 ns worst (equal start 66.7 ns), 3.8 minutes.
