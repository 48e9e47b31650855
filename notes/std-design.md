# raplock_std: design and its skew into the real load

## Design

An input inverter on INJ_EN gives ENB. The REF gate B = NOR(REF, ENB) and two inverters give node
A, equal to NOT REF while INJ_EN is high. INJP is NOR(A, ENB), an inverter on A while enabled, and
INJN is A through a transmission gate that is always on. Both outputs come from the one node A, so
both see the same input edge, and the gate's delay (A's buffer in series with the gate) is sized
to match the inverter's. While INJ_EN is low, ENB holds B low, so A and INJN sit at VSS, and ENB
holds INJP at VSS. The ring's injection devices are then off and cell 0 is loaded as cells 1 to 6
while the search runs (INJP held high put the injection device's inner node on P0, 0.66 % slower,
notes/wake-spread.md).

The NOR's pfets are 4 x its nfets (two in series at about half the mobility), which puts the
switching point near vdd/2 and so sets REF's duty as the ring sees it. The enable pfets and A's
driver pfet are hvt, because they are off with the supply across them while disabled
(notes/std-leakage.md).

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

`signoff sim build/cross/crossings.toml std --corner C --out build/sim_x_std_C` (the scratch
configuration of notes/crossings.md, extracted ring and combiner). The old deck rows are
`ngspice -b` of the previous benches/blocks/std.sp (w=2 gate stand-in, schematic), at tt and
with its corner lines edited to ss, 1.62 V, -40 C.

| corner | skew at INJP rise | skew at INJP fall | inj_asym_ps | INJP rise / fall | INJN rise / fall | f(P0) |
|---|---|---|---|---|---|---|
| tt | 7.9 ps | 4.2 ps | 17.5 | 129 / 87 ps | 174 / 215 ps | 32.000 MHz |
| ss_cold | 15.6 ps | **42.1 ps** | 26.4 | 196 / 100 ps | 259 / 288 ps | 32.002 MHz |
| ff_hot | 2.2 ps | 4.4 ps | 33.2 | 111 / 73 ps | 147 / 177 ps | 32.000 MHz |
| tt, old deck | 6.2 ps | 7.2 ps | 14.1 | 52 / 33 ps | 73 / 78 ps | |
| ss_cold, old deck | 7.6 ps | 0.3 ps | 25.6 | | | |

The ring locks to REF at every corner run (f(P0) is 32 MHz), so the injection devices see their
real drain waveforms. The std draws 4.5 to 6.5 uA running and well under 1 nA with INJ_EN low.
The crossing corners are in notes/crossings.md (14.0 ps at xss_highv, 42.1 ps at xss_rlow).

INJN is late at both edges at ss_cold: by 15.6 ps when it falls and by 42.1 ps when it rises (signed
figures injn_lag_rise_ps and injn_lag_fall_ps at xss_rlow, whose transistors are those of
ss_cold). Into three times the load, the transmission gate's rise (A's hvt pfet in series with the
gate's pfet) slows at ss_cold more than the inverter's nfet pull-down does. The 10 ps budget is met
at tt and ff_hot and missed at ss_cold.

## Sizes tried

A reduced deck (the std into copies of the ring's injection devices and gate inverters, the
extracted wiring lumped at its measured values, run with `ngspice -b` at each corner's models,
supply and temperature, a scratch deck that is not kept) reproduces the full deck (ss_cold 13.0 / 44.3 ps against 15.6 / 42.1, tt
5.9 / 5.1 against 7.9 / 4.2). Its signed INJN lags, in ps, at the INJP rise and fall:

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
removed. It was not taken, and the cell keeps its sizes.

## Open

The skew is missed at ss_cold (42.1 ps) and the slow crossings, and the REF duty distortion seen
through the injection thresholds (inj_asym_ps, 11.8 to 40.1 ps) is still open (notes/std-duty.md).
Sizes alone do not track the inverter and the transmission gate across the corners into this load.
A change of topology (for example two matched inverters from complementary nodes, with a weak
cross-coupled pair between INJP and INJN) is the fix to review. It was not tried.
