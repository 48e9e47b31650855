# raplock_std: design and its skew into the real load

## Design

An input inverter on INJ_EN gives ENB, and the REF gate B = NOR(REF, ENB) and an inverter give
node C, equal to REF while INJ_EN is high. C splits into two chains. INJP's chain is a transmission
gate that is always on (node T), then the pre-stage NOR A = NOR(T, ENB) and the output NOR
INJP = NOR(A, ENB). INJN's chain is X = NOR(C, ENB), then D = NOR(X, ENB) and INJN = NOR(D, ENB).
The pre-stage NORs A and D are identical, as are the output NORs, and each output drives its own
copy of the same load.

At each edge one output rises through its NOR's pfets while the other falls through its nfet, so the
output stage's rise and fall imbalance appears as skew, and it moves with the corner (the pfets are
relatively weakest at ss_cold, the nfets at ff_hot). The pre-stage NORs switch the opposite way at
the same edge, so their imbalance offsets the outputs' one. Its size is set by the pre-stage's pfet
ratio (2 x its nfet against 2.6 x at the outputs). The split's transmission gate and X NOR set the
remaining offset at each edge (XMT_N at INJP's fall, XMX_N at INJN's fall). The output NORs are
large (nfet 4 um, pfet 10.4 um), because a faster edge leaves less of the corner's imbalance.

While INJ_EN is low, ENB holds X, A, D, INJP and INJN at VSS. The ring's injection devices are
then off and cell 0 is loaded as cells 1 to 6 while the search runs (INJP held high put the
injection device's inner node on P0, 0.66 % slower, notes/wake-spread.md). Every pfet that is off
with the supply across it while disabled is an hvt enable device in series with the gate's own
pfet (notes/std-leakage.md).

The REF gate's pfets are 4 x its nfets (two in series at about half the mobility), which puts the
switching point near vdd/2 and so sets REF's duty as the ring sees it (notes/std-duty.md).

## The load

Each output drives, inside raplock_ring, cell 0's injection gate (XIP on INJP, XIN on INJN, nfet
w=0.42 l=0.5, with its INJ_EN switch behind it) and one pull-up gate inverter (XIPN/XIPP on INJP,
XINN/XINP on INJN, minimum). The ring's drawn wiring adds 10.0 fF on INJP and 11.8 fF on INJN, of
which 2.7 fF lie between the two, 1.4 fF from each to its inverter's output, and 1.8 fF from INJN
to enb (the ring's extraction at ss_cold, signoff's capacitance-only netlist). cells/raplock.spice
adds 2 fF on each. The cell was first sized for one nfet w=2 l=0.15 gate and 2 fF, about a third of
this load.

benches/blocks/std.sp now runs the std with the ring itself as its load: dac, ring, combiner and
buffer wired as in cells/raplock.spice, the std on its own ammeter, TRIM at 26 (the search's code
at tt), IBIAS 10 uA, PD falling at 10 ns and INJ_EN rising at 135 ns. The skew is the worst of six
REF periods at each edge, INJP against INJN at mid-supply.

## Results

`signoff sim build/std/std.toml std --corner C --out build/sim_B_std_C`, where build/std/std.toml
is a scratch copy of signoff/raplock_crossings.toml with the five lock corners added to its two
crossings (extracted ring and combiner, the std from its schematic). Skews are the worst of six
REF periods, inj_asym_ps as in notes/std-duty.md, currents those of the std alone.

| corner | skew at INJP rise | skew at INJP fall | inj_asym_ps | INJP rise / fall | INJN rise / fall | running current | f(P0) |
|---|---|---|---|---|---|---|---|
| tt | 3.5 ps | 4.7 ps | 6.8 | 52 / 43 ps | 52 / 44 ps | 10.3 uA | 32.000 MHz |
| ss_cold | 3.2 ps | 6.7 ps | 14.5 | 67 / 49 ps | 71 / 53 ps | 8.9 uA | 32.002 MHz |
| ff_hot | 6.3 ps | 3.3 ps | 13.2 | 47 / 38 ps | 45 / 39 ps | 13.5 uA | 32.000 MHz |
| ff_cold | 3.7 ps | 0.6 ps | 32.8 | 41 / 32 ps | 40 / 33 ps | 11.3 uA | 32.000 MHz |
| ss_hot | 1.0 ps | 7.2 ps | 27.7 | 69 / 55 ps | 70 / 59 ps | 9.3 uA | 32.000 MHz |
| xss_highv | 4.4 ps | 3.2 ps | 18.3 | 47 / 38 ps | 48 / 39 ps | 11.1 uA | 32.000 MHz |
| xss_rlow | 3.2 ps | 6.7 ps | 14.0 | 67 / 49 ps | 71 / 53 ps | 8.9 uA | 32.002 MHz |

The skew is at most 7.2 ps at every corner run. With INJ_EN low and REF running, the std draws
at most 0.82 nA (ff_hot) and both outputs stay under 0.4 mV. The power-down bench with this cell,
`signoff sim signoff/raplock.toml pd --corner ff_hot --out build/sim_pd`, gives off_current_ua
0.805 uA (limit 2), as before. The row std_skew of signoff/raplock_crossings.toml, run as
`signoff sim signoff/raplock_crossings.toml std --corner C --out build/sim_c_std_C`, is met with
4.4 ps at xss_highv and 6.7 ps at xss_rlow.

inj_asym_ps fell at tt, ss_cold and ff_hot (from 17.5, 26.4 and 33.2) and at ss_hot (from 29.8),
but rose at ff_cold from 15.3 to 32.8 and at xss_highv from 11.8 to 18.3. The std's running
current is 8.9 to 13.5 uA (budget 20 uA), against 4.5 to 6.5 uA before.

## The transmission-gate design it replaced

INJP was NOR(A, ENB) on a node A equal to NOT REF, and INJN was A through an always-on
transmission gate, sized so that the gate's delay matched the inverter's. Its figures, from the
same kind of run (`signoff sim build/cross/crossings.toml std --corner C --out build/sim_x_std_C`
for tt, ss_cold, ff_hot and the crossings, `signoff sim build/std/std.toml std --corner C --out
build/sim_base_std_C` for ff_cold and ss_hot):

| corner | skew at INJP rise | skew at INJP fall | inj_asym_ps | INJP rise / fall | INJN rise / fall |
|---|---|---|---|---|---|
| tt | 7.9 ps | 4.2 ps | 17.5 | 129 / 87 ps | 174 / 215 ps |
| ss_cold | 15.6 ps | **42.1 ps** | 26.4 | 196 / 100 ps | 259 / 288 ps |
| ff_hot | 2.2 ps | 4.4 ps | 33.2 | 111 / 73 ps | 147 / 177 ps |
| ff_cold | 5.1 ps | 7.5 ps | 15.3 | 110 / 60 ps | 147 / 144 ps |
| ss_hot | **34.6 ps** | 1.5 ps | 29.8 | 165 / 129 ps | 225 / 341 ps |
| xss_highv | **14.0 ps** at the worse edge | | 11.8 | | |
| xss_rlow | **42.1 ps** at the worse edge | | 26.5 | | |

INJN was late at slow corners: into three times the load it was first sized for, the
transmission gate's rise (A's hvt pfet in series with the gate's pfet) slowed at ss_cold, and its
minimum nfet slowed INJN's fall at ss_hot, more than the inverter did. The inverter and the
transmission gate are different elements into a heavy load, so no sizes track them across the
corners.

## Sizes tried of the transmission-gate design

A reduced deck (the std into copies of the ring's injection devices and gate inverters, the
extracted wiring lumped at its measured values, run with `ngspice -b` at each corner's models,
supply and temperature, a scratch deck that is not kept) reproduces the full deck (ss_cold 13.0 /
44.3 ps against 15.6 / 42.1, tt 5.9 / 5.1 against 7.9 / 4.2). Its signed INJN lags, in ps, at the
INJP rise and fall:

| change | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | 5.9 / 5.1 | 13.0 / 44.3 | -4.3 / -3.4 |
| XMN_P 2 -> 3 um | -3.6 / -11.9 | 6.4 / 15.3 | -13.8 / -15.7 |
| XMA_P 8 -> 16 um, XMN_P 2 -> 2.5 um | -1.8 / -6.7 | 6.1 / 19.6 | -11.1 / -10.4 |
| XMA_P 8 -> 24 um, XMN_P 2 -> 3 um | -6.9 / -13.5 | 1.1 / 6.2 | -16.5 / -15.3 |
| XMP_N 1 -> 0.6 um, XMN_P 2 -> 2.5 um | 2.1 / -51.7 | 12.1 / -37.5 | -8.4 / -45.2 |
| XMP_N 1 -> 0.8 um, XMN_P 2 -> 2.5 um | 1.3 / -22.1 | 10.4 / 3.8 | -9.1 / -23.8 |
| XMN_N 0.42 -> 0.84 um (with XMP_N 0.8, XMN_P 2) | -30.0 / -26.4 | -67.4 / -5.1 | -23.1 / -27.6 |

Every lever that speeds INJN's rise or slows INJP's fall acts most at ss_cold, so the spread of the
fall lag between ss_cold and ff_hot stays 25 ps or more wherever tt's lag is within 10 ps. The
C inverter (XMC_N 1 to 3 um) changed nothing. The best of these, XMA_P 16 um with XMN_P 2.5 um, was
run in the full deck: skew 0.5 / 7.7 ps at tt, 9.6 / 17.9 ps at ss_cold, 9.1 / 11.6 ps at ff_hot,
6.5 / 0.4 ps at xss_highv (`signoff sim build/cross/crossings.toml std --corner C --out
build/sim_y_std_C`). It also moved INJN's rise ahead of INJP's, so inj_asym_ps rose from 17.5 to 59
at tt and from 33.2 to 69.5 at ff_hot, a half-period asymmetry worse for the spur than the skew it
removed. It was not taken.

## Changes of topology

Three were tried. A reduced deck of the same kind as above, with the ring's drain nodes driven by
30 fF through 3 kohm from square waves, guided the sizes (signed INJN lags at the INJP rise and
fall, in ps). Its baseline on the transmission-gate design was 7.7 / 3.9 at tt and 15.9 / 45.0 at
ss_cold.

1. Cross-coupled inverters between INJP and INJN, added to the transmission-gate design, their
   pfets behind a shared hvt enable device. Reduced deck only, so it was not judged in the full
   deck. With 0.42 / 0.84 um inverters the lags were 10.6 / 17.8 at tt and 21.7 / 59.5 at
   ss_cold, with 1 / 2 um 6.5 / 29.1 and 7.1 / 72.3, and with 2 / 4 um 38.0 ps at tt and 84.3 at
   ss_cold, inj_asym_ps 230 at tt. Cause: the pair's nfet holds the rising output low until the
   other output has fallen, and the rising output here is INJN through the slow transmission gate,
   so its lag grows. A pfet-only pair on the matched chains below moved every corner by about the
   same amount (ss_cold's rise lag from -13.1 to -12.9 ps, ff_hot's from 13.4 to 16.3) and did not
   close the spread either.
2. The matched NOR chains of the design above at their first sizes (output NORs nfet 2 um, pfet
   5.2 um, pre-stage nfet 0.84 um, pfet 1.67 um), tuned in the reduced deck for the least worst
   lag at tt, ss_cold and ff_hot with inj_asym_ps inside today's figures. Full deck,
   `signoff sim build/std/std.toml std --corner C --out build/sim_A_std_C`, skew at the INJP rise
   / fall and inj_asym_ps:

   | tt | ss_cold | ff_hot | ff_cold | ss_hot | xss_highv | xss_rlow |
   |---|---|---|---|---|---|---|
   | 2.5 / 9.8, 10.8 | **13.3** / 7.5, 8.2 | **12.7** / **10.8**, 17.9 | **11.6** / **11.8**, 26.1 | 5.0 / **13.0**, 33.8 | 0.8 / 5.9, 14.7 | **13.3** / 8.0, 8.8 |

   Cause: the lag at the INJP rise moves by 26 ps between ss_cold and ff_hot (INJN early at
   ss_cold, late at ff_hot). In the reduced deck most of it came from the output stage's imbalance
   and the rest from the split, and no size of the pre-stage, the split or the C inverter moved one
   corner without the others. Fix: the output NORs made twice as strong, with the other stages
   scaled to keep their fanout, which cut that spread from 26 to 10 ps in the reduced deck.
3. The design above (outputs nfet 4 um, pfet 10.4 um, every stage after B scaled, then XMT_N,
   XMX_N and XMX_P trimmed in the reduced deck): worst 8.1 then 6.8 ps there, and the Results
   table in the full deck. It is the cell.

The power-down bench was run once with the kept cell (above). The codestep bench holds INJP and
INJN low from the bench and does not contain the std, so it cannot see the change. It was run
once at tt as a check of the rest of the IP (`signoff sim signoff/raplock.toml codestep --corner
tt --out build/sim_cs`): settle_ns 28.0 (limit 62.5), spans 27.2 and 35.8 LSB, DNL at the carry
0.004 LSB, every row met.

## Run time

One core each, at most two runs at a time on the shared machine: the full deck took 63 to 89 s a
corner (build/std/std.toml and signoff/raplock_crossings.toml), pd 22 s at ff_hot, codestep 240 s
at tt, and the reduced deck about 6 s a corner.

## Open

inj_asym_ps is 32.8 ps at ff_cold, up from 15.3, and 18.3 ps at xss_highv, up from 11.8, while the
other corners fell (notes/std-duty.md keeps the duty distortion open). No mismatch samples and no
lock-bench figures (wake, spread, spur) were run with the new cell, and the wake bench at the lock
corners must show that the spur and spread do not move. The block description in the architecture
(an inverter and a matched transmission gate) no longer matches the cell.