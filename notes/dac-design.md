# raplock_dac: transfer, bias and sizes

This note keeps the reasons and figures that used to open `cells/raplock_dac.spice`, as the cell stood
after the CI run of 4c1cb80; the cell now carries only labels and short reasons beside its devices.

## Transfer and bias

  I_dac(code) = 10 uA * (92 + code) / 28 at IBIAS = 10 uA   (32.9 / 44.3 / 55.4 uA at 0 / 32 / 63)
  ring starve device current: pfet I_dac / 1.5 (the VBP diode is 1.5 pfet starve devices' worth),
  nfet I_dac / 2.16 (the copy into VBN is 0.74 of the VBP diode, the VBN diode 1.6 nfet starve
  devices), so a ring pfet carries 1.44 x the nfet's current: the pfet stack (starve, switching
  pair, latch) is the slower one, and at this ratio each cell rises and falls in nearly the same time
  at tt (1537 / 1653 ps, N-to-P skew 57 ps, in a scratch block deck of the whole top at the same
  ratio with smaller diodes, free-running at 44.8 MHz; with the pfet at 0.8 x the nfet it was
  2837 / 1580 ps and 630 ps), which the push-pull injection of cell 0 needs (notes/wake-spread.md
  attempt 7). The ring then runs faster at the same pfet current, and the NB diode is 244 units'
  worth (was 253, the old 29-unit reference's gain): the search chose code 26 at tt and the spans
  keep at least 17.07 LSB each side of 224 MHz at the five corners (CI run of 4c1cb80, extracted ring)
Two-stage bias (notes/pd-current.md, attempt 3): IBIAS feeds a small nfet diode (the IBIAS pin);
it is mirrored x2 into a pfet diode (PB) and x4 from there, 80 uA, into the NB diode, 244 units'
worth at l=2, whose gate line NB drives the 92-unit base and the 63 binary units (253 units
gave each unit 80 uA / 253 = 0.32 uA, the old 29-unit diode's I_dac(code) at tt within 0.22% at every
code, benches/blocks/dac_start.sp; now 244 units' worth, 3.6% more, as a 28-unit diode). The mirrors' errors and the NB
diode's shorter length are a common gain on every code, which the search trims away. NB's
several pF are charged by 80 uA and held by a diode of about 8x the old one's gm, so NB can be
clamped to VSS in power-down and still comes back within 1 mV in about 60 ns (the old diode on
IBIAS alone took 340 to 400 ns from VSS).
The units (mirror nfet w=0.5 l=8) and the base sink their sum from the VBP diode (pfet_01v8_lvt,
two of w=6 l=1, source VDD); a copy of it (two of w=4.45 l=1) feeds the VBN diode (nfet, two of
w=3.2 l=2). The ring's starve devices are pfet_01v8_lvt w=8 l=1 and nfet w=4 l=2, at the diodes'
lengths.
Settling (notes/dac-settling.md): every binary unit steers its current, to VBP when its bit is 1
and to VDD when it is 0, so no unit's drain ever collapses and the NB diode sees no change of
channel charge at a code step (switching units off and on at the drain gave a 10 to 20 mV kick on
NB that took 200 ns to settle); the VBP and VBN diodes' gm against the ring's starve gates then
set the settling: code steps settle in 23.6 to 31.3 ns (codestep, CI run of 4c1cb80).
PD high: NB and the IBIAS pin clamped to VSS, PB to VDD, so no unit, mirror or diode carries
current (whatever still enters IBIAS, the bench's 10 Mohm, goes to VSS through the clamp); every
unit and the base are also steered to VDD, VBP pulled to VDD, VBN to VSS.
Logic inputs PD, T0..T5 each enter through the block's own inverter; logic pfets
are hvt (pfet_01v8 leaks about 57 nA/um at ff, 85 C; hvt 0.1 nA/um).

## The unit

l=8: W/L = 1/16 at 0.33 uA runs the unit in strong inversion (low gm/Id, better current matching
for its 4 um2); long l also keeps the output conductance small.
SW (bit 1) takes the current to D (VBP), SWB (bit 0) to DUMP (VDD): the mirror device stays in
saturation with its drain X near VBP or VDD - Vgs(switch), never at VSS. Both gates cross near
mid-supply, where neither switch (source at X, about 1 V) conducts: break before make.

## The NB diode

NB diode: 244 units' worth of W/L (244 x 0.5/8) at l=2, under a switch replica (244 unit switches'
width, gate at VDD) like the units' drain path. 8 x 29 = 232 units would mirror IBIAS/29 to each
unit if l=2 and l=8 matched; at tt the l=2 diode gave 8% more unit current than the old l=8 one
(benches/blocks/dac_start.sp), so 253 put I_dac back on the old transfer; 244 gives 3.6% more,
the gain of a 28-unit diode, for the ring of attempt 7. l=2, not l=8: the
diode's own gate adds 63 um2 to NB instead of 1012 um2. The ratio drifts over the corners (the
l=2 diode against the l=8 units, and the l=1 mirrors' drain voltages): a common gain, trimmed.

## The output diodes

The array's drains meet on VBP, the pfet diode's drain: the sum flows through it.
The VBP diode is 1.5 ring pfet starve devices' worth (two of w=6 l=1 against the ring's w=8 l=1), so
each ring pfet carries I_dac / 1.5; the copy into VBN is 0.74 of it (two of w=4.45), and the VBN diode
1.6 nfet starve devices (I_dac / 2.16 each). The ring's P/N ratio, 2 x 6.4 / 8.9 = 1.44, depends only
on the copy and the VBN diode; the VBP diode's own size sets its gm against the ring's fourteen starve
gates, the slowest bias pole (code_settle, benches/codestep.sp).
