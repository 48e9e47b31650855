# Power-down current 2.106 uA at ff_hot (limit 2): fixed in the buffer; sleep current: the dac clamped in PD with a two-stage bias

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

Attempt 3, the dac (taken): NB clamped in PD, and a two-stage bias that charges it fast. IBIAS
(10 uA) feeds a small nfet diode (w=2 l=1) on the pin; an nfet x2 (w=4 l=1) feeds a pfet diode PB
(pfet_01v8 w=4 l=1, 20 uA); a pfet x4 (w=16 l=1) drives 80 uA into the NB diode (253 units' W/L at
l=2 under a switch replica), whose gate line NB is the base's and the 63 units'. In PD the IBIAS
pin and NB are clamped to VSS (nfets, gate PDI) and PB to VDD (hvt pfet, gate PDB): no unit, mirror
or diode carries current, and the bench's 10 Mohm current goes to VSS. NB's several pF slew on
80 uA and settle on a diode of about 8x the old one's gm. 253 units, not 8 x 29 = 232: at tt the
l=2 diode with 232 gave 8% more current per starve device (22.26 against 20.60 uA at code 32) than
the old dac; 253 puts it back.

Block deck benches/blocks/dac_start.sp (the dac alone, the ring's fourteen starve devices of each
kind as its load, IBIAS on from t = 0, PD falling at 50 ns; schematic), times from PD falling:

| corner | NB within 1 mV (code 32) | starve currents within 1% (0 / 32 / 63) | within 0.1% (worst) | starve pfet current at code 32, new / old | dac supply at code 32 (old) | dac sleep current, 500 ns after PD (old) |
|---|---|---|---|---|---|---|
| tt | 58.3 ns | 79.7 / 76.4 / 74.3 ns | 88.2 ns | 20.65 / 20.60 uA (+0.2%) | 183.5 uA (89.9) | 0.008 uA (2.22) |
| ss_cold | 57.9 | 80.8 / 78.0 / 76.1 | 87.9 | 19.45 / 19.17 (+1.5%) | 172.8 (83.1) | 0.007 (1.72) |
| ff_hot | 60.1 | 80.6 / 76.8 / 74.5 | 90.4 | 21.27 / 21.91 (-2.9%) | 187.2 (96.1) | 0.029 (2.75) |
| ff_cold | 53.8 | 73.1 / 69.5 / 67.2 | 80.0 | 22.32 / 21.41 (+4.2%) | 190.3 (94.2) | 0.006 (2.20) |
| ss_hot | 63.3 | 86.8 / 83.9 / 82.0 | 96.5 | 19.16 / 19.90 (-3.7%) | 175.3 (86.2) | 0.011 (2.27) |

The old dac, with NB held up through PD, had its starve currents within 1% 33 ns after PD falling
at tt (same deck). The transfer at tt (same deck, 64 codes): every code's starve currents within
+0.21 to +0.22% of the old dac's; DNL at the carry -0.0001 LSB (old -0.0003). The gain drifts over
the corners by -3.7% to +4.2% against the old dac (the l=2 diode against the l=8 units, the l=1
mirrors' drain voltages follow the supply): a common gain, which the search trims. The cost is the
bias's 100 uA (20 uA in PB, 80 uA in NB), about 94 uA more supply at tt.

Variants run in the same deck before it (not taken; code 32, NB within 1 mV / starve current at
code 32 against the old dac):
- NB diode of 232 units at l=2 (the rest as taken): 58 to 61 ns at tt, ss_cold and ff_hot;
  +8.0%, +9.4%, +4.6%.
- the same at l=4 (232 um2 of gate on NB instead of 58): 65.7 to 69.6 ns; -2.6%, -6.6%, -2.8%. Slower,
  and the drift no smaller.
- the IBIAS and PB mirrors at l=2 (w=4 and w=8), the NB diode at l=2: 72.8 to 74.6 ns; +19.9%,
  +18.3%, +15.8%. Slower (larger gates on IBIAS and PB) for a drift 0.7 points smaller.

Attempt 3 in the IP (schematic dac, buf and std; extracted ring and comb; one `signoff sim
signoff/raplock.toml BENCH --corner C --samples 0` each). The CI run of d59db0e (old dac, README)
in brackets:

| corner | startup start_ns | codestep settle_ns | span low / high (LSB) | DNL at the carry (LSB) | dac supply at code 32 (codestep) |
|---|---|---|---|---|---|
| tt | 109.9 (67.5) | 23.1 (28.9) | 26.67 / 36.34 (27.01 / 35.99) | 0.0078 (0.0068) | 183.5 uA |
| ss_cold | 113.4 (71.0) | 20.5 (36.0) | 45.25 / 17.75 (48.4 / 14.6) | 0.0048 (0.0011) | 173.0 uA |
| ff_hot | 118.7 (73.7) | 30.0 (29.5) | 41.65 / 21.35 (37.11 / 25.89) | 0.0160 (0.0190) | 187.0 uA |
| ff_cold | 115.6 (78.8) | 19.3 (30.4) | 40.21 / 22.79 (46.52 / 16.48) | 0.0081 (0.0048) | 190.1 uA |
| ss_hot | 110.9 (63.8) | 26.7 (35.7) | 24.64 / 38.36 (18.56 / 44.44) | 0.0035 (0.0087) | 175.5 uA |

CNT at code 32 (codestep): 233.10 MHz tt, 211.60 ss_cold, 208.16 ff_hot, 210.50 ff_cold,
233.73 ss_hot. The spans moved by the gain drift of the block deck (ss_cold and ff_cold up,
ff_hot and ss_hot down); every one keeps at least 17 LSB. Start-up is 40 to 47 ns longer than
with NB held up through PD, within the 200 ns row and the logic's 250 ns start-up wait.
`pd` at ff_hot: 0.808 uA (1.676 before; limit 2).

`wake` with attempt 3 (one `signoff sim signoff/raplock.toml wake --corner C --samples 0` each;
schematic dac, buf and std, extracted ring and comb):

| figure | tt | ff_hot |
|---|---|---|
| sleep_current_ua (at most 2) | 0.026 | 0.830 |
| locked_current_ma (row at tt: at most 0.75) | 0.644 (0.547 in the CI run of d59db0e) | 0.785 (no row at ff_hot) |
| trim_code | 26 | 41 |
| free_run_mhz / free_run_error_pct | 224.35 / 0.158 | 223.67 / 0.148 |
| subperiod_spread_pct (at most 8) | 9.17 (8.78 in the CI run; still open) | 6.57 |
| spur_dbc / spur64_dbc | 26.94 / 27.26 | 27.11 / 28.60 |
| period_error_pct | 0.000096 | 0.00029 |
| ready_us | 5.268 | 5.268 |
| first_pulse_pct | 50.42 | 52.39 |
| lock_settle_ref | 2.544 | 2.539 |
| out_cycles, cnt_edges_after_ready, cal_ok | 112, 0, 1 | 112, 0, 1 |

Open: the bias's 100 uA takes the locked supply at tt from 0.547 to 0.644 mA (limit 0.75). Two
cheaper bias variants in the block deck at ss_hot (the slowest corner there; code 32; not taken,
not run in the IP, NB diode not re-centred): PB diode at 10 uA (nfet x1) with 80 uA into NB, the
dac at 155.5 uA against the taken 175.3 uA: NB within 1 mV 74.9 ns after PD (taken: 63.3 ns),
starve currents within 1% 96.2 ns (83.9); PB at 10 uA with 60 uA into NB (189.75 units' W/L),
139.1 uA: 86.7 ns and 102.6 ns.

Integration: the two-stage bias is taken together with the ring's P/N current ratio of
notes/wake-spread.md attempt 7 (VBP diode two of w=6, copy into VBN two of w=4.45), which needs
3.6% more I_dac: the NB diode is 244 units' worth instead of 253. Scratch copy of the tree,
extracted ring and comb, one `signoff sim` each: pd at ff_hot 0.805 uA; startup at ff_hot
118.9 ns; codestep settle 23.6 ns ss_cold, 25.8 ff_cold, 31.3 ss_hot, spans at least 17.1 LSB,
DNL at the carry at most 0.015 LSB; wake sleep current 0.027 uA tt, 0.828 ff_hot, 0.013 ss_cold;
locked supply 0.654 mA at tt (limit 0.75). The CI run's figures are in the README.
