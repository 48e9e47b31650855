# Power-down current 2.106 uA at ff_hot (limit 2): fixed in the buffer; sleep current still open

Seen: `pd` at ff_hot in the CI run of d59db0e (the dac that steers its units to VDD in PD):
2.106 uA. Split by block in a scratch copy of benches/pd.sp at ff, 1.98 V, 85 C, each block on its
own supply source (not committed): dac 0.889 uA, buf 0.758, ring 0.411, comb 0.038, std about 0.

Causes:
- dac: in PD its 155 steered units mirror the bench's residual IBIAS current (10 Mohm, about
  0.15 uA) into VDD, 5.3 x.
- buf: three output pfets off in PD with the whole supply across them, pfet_01v8 at about
  40 nA/um at ff, 85 C: the CLK driver (6 um, CLK low in PD), the CNT driver (2 um) and u's
  inverter (2 um).

Attempt 1, the dac (not taken): an nfet (w=0.42 l=0.5) clamps IBIAS, the units' gate line, to VSS
in PD. pd at ff_hot 1.238 uA; the wake's sleep current 0.030 uA at tt, 0.043 at ss_hot. But NB then
charges from VSS when PD falls, 10 uA into the gates of 184 long units (several pF): `startup` at
ss_cold 336.5 ns (limit 200; 64 to 79 ns without the clamp). A scratch dac deck (PD falling at
150 ns, IBIAS on from the start) put VBP within 1 mV of its final value 340 to 400 ns after PD falls
with the clamp, against 190 to 250 ns after it without. signoff sim runs of pd and startup on a
scratch copy.

Attempt 2, the buffer (taken): those three pfets are hvt (0.07 nA/um off), wider for the same
drive (hvt gives 0.73 to 0.77 of a pfet_01v8's current at 1.8 V): u's inverter and the CNT driver
2.7 um, the CLK driver 10 um. pd at ff_hot: 1.676 uA (signoff sim pd --corner ff_hot, schematic).
The buffer's own share fell from 0.758 to 0.325 uA. gateoff's shortest CLK pulse: 48.06 % at
ss_cold (47.85 % before), 51.47 % at tt (50.98), 52.86 % at ff_hot (52.62); with an 8 um CLK driver
it was 47.19 % at ss_cold.

Still open: the sleep current 500 ns after EN falls (wake.sleep_current_ua; 1.68 to 3.91 uA in the
CI run of d59db0e). After IBIAS falls, NB holds the gates of every unit and discharges only through
its own diode, slowly, and the steered units keep mirroring it into VDD. The clamp of attempt 1
fixes it (0.03 uA) but costs the ring's start-up. What would keep both: a start-up path that brings
NB back within about 1 mV in under 100 ns after PD falls (IBIAS alone gives 10 uA into several pF).
