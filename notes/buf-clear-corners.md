# buf: the clock-free clear took 19.4 ns at ff_cold and 51 ns at ss_hot

Seen: benches/blocks/comb.sp (clock stopped, OE falling) with the first-cut cell at each corner's
models, supply and temperature: oeq_fall_ns = 19.4 ff_cold, 28.4 ff_hot, 32.3 tt, 43.3 ss_cold
(with the new amplifier), 51.0 ss_hot. The gateoff bench had not shown it: it ran every corner at
27 C (notes/gateoff-temperature.md). The row gate_close allows 40 ns, and the clear must stay above
the normal close with the clock running (at most 3 ungated cycles, 13.4 ns).

Cause: x discharged through four l=5 NMOS with their gates on VDD: current about mu (VDD - Vt)^2,
against a threshold that is a share of VDD, so the delay moved with supply, process and
temperature together (2.6 : 1).

Fix: x discharges through a res_high_po resistor (2 x l=48 of 0p35, about 97 kohm) into a 42 um2
MOS capacitor (about 360 fF): delay R C ln(VDD/Vth), set by R (its corner +/-15 %, 0.05 %/K) and C.
First try put the enable switch (w=0.42, gate oeb) between x and the resistor: at ss_cold it
worked as a source follower (xd at most 0.58 V) and limited the current: 52.8 ns. The switch now
sits between the resistor and VSS (Vgs = VDD, a few kohm). XMD1 (the recharge PMOS) went from
0.42 to 1.5 um so that 360 fF recharges within about 1 ns when OE rises (with 0.42 um the gate
opened one ungated cycle later, open_ns 12.1 against 7.6 at tt).

After (signoff sim gateoff, schematic): oeq_fall_ns 25.0 tt, 30.9 ss_cold, 22.5 ff_hot, 30.1
ff_cold, 20.6 ss_hot; with the clock running 6.3 to 7.0 ns.
