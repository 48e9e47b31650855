# wake: sub-period spread 8.8 to 11.8% at tt (open)

Seen: benches/wake.sp at tt (schematic, plain ngspice runs of notes/wake-runtime.md): locked at
code 40 (free-running +0.55%) the seven CLK sub-periods of a reference period are 4417, 4408,
4774, 4246, 4402, 4413 and 4590 ps (spread 11.8% of 4464 ps); at code 39 (-0.15%) 8.8%, and
8.82% in the sign-off run at tt. The specification allows 8%; the budget chain expects
7 max(a, 1-a) d, about 2% at d = 0.55%, plus mismatch (none in these runs). In the same sign-off
run: 7.1% at ff_hot, 18.3% at ss_hot; the ten mismatch samples at tt spread from 2.6% to over 10%.

Cause, shown on a block bench at tt (std, dac, ring, comb, buf at code 32, REF detuned from the
free-running frequency measured with INJ_EN low; spread of CLK over 16 reference periods):

1. A hidden shift when injection turns on. raplock_std held INJP at VDD while INJ_EN was low, so
   cell 0's injection device was on and hung its inner node (switch drain and wire) on P0: cell 0
   ran slower than the six others during the search (f0 0.66% lower, and 3.7% spread with no
   injection at all). With injection on, the ring's neutral frequency (where cell 0 needs no
   correction) lies about 1.5% above the frequency that the search trims, so a perfectly trimmed
   ring behaves as if detuned by -1.5%. The ring's injection bench (benches/blocks/ring_lock.sp)
   could not see it: it holds INJP and INJN low, as the ring's header assumed, and reported a
   shift of 0.0003%.
2. A fixed P/N skew at cell 0: each injected edge pulls one node of cell 0 down hard while the
   other is let go from VSS and rises on the starved current, so cell 0's P-fall to N-rise skew
   is 1.37 ns against 0.63 ns in the other cells. This sets a floor near 3.4%.

Measured: spread = 3.4% + 3.4 x |d - 1.5%| over d = -1.3% .. +3.5% (12.95% at -1.3%, 3.48% at
+1.5%, 10.31% at +3.5%).

Attempt 1 (injection current limited by a VBN mirror under the switch, block bench, -0.5%):
73 uA: 10.28%; 20 uA: 9.69%; 10 uA: 9.03%; 3 uA: 6.56% with almost no lock range. Not taken.

Attempt 2 (push-pull injection: a pfet on P0 and on N0 pulls the other node up, dummies on cells
1..6, block bench): floor and offset fall to about 2.6% and +0.9% (7.34% at -0.5%, 2.62% at
+0.9%), f0 falls 2.2 to 3.0% from the added load; not taken: it does not reach the budget and
the PRE presets would fight the pull-ups.

Attempt 3 (taken: raplock_std holds INJP low, as INJN, while INJ_EN is low, so the injection
devices are off during the search and cell 0 carries the same load as the others; INJP is now
NOR(A, ENB), skew 6.2 ps rising and 7.2 ps falling in benches/blocks/std.sp at tt): see the
figures below.

Attempt 3, figures (signoff sim signoff/raplock.toml wake --corner tt, schematic, with the ten
fixed-seed mismatch samples): nominal spread 6.42% at code 38 (free-running error 0.39%), spur
43.3 dB below the carrier, lock settled 2.54 reference periods after PRE: the tt row is met with
1.6 points to spare. The mismatch samples spread 7.4% to 20.0%, 8 of 10 over 8% (codes 30 to 47 in the seven read): mismatch, not
the injection, now dominates (DR-2's 2.5% budget), and the injection's P/N skew floor (item 2
above) is still there. Left for the corners and mismatch issue: the architecture's reserve lever
(resistor averaging between neighbouring phases) and larger switching devices.

Also seen: benches/blocks/ring_lock.sp biases the ring through a regular pfet w=2 l=2 VBP diode,
not the dac's pfet_01v8_lvt w=4 l=1, so it runs the ring near 60 MHz, about twice the IP's
operating point: its lock range (+20% / -64% at the bisection's end) is not the IP's. Not fixed
here; the model issue measures the lock range with the real dac.

In the CI run of the first circuit (five corners, schematic, with attempt 3): 4.2% at ff_hot,
3.4% at ff_cold, 20.9% at ss_hot (the buffer's amplifier at 1.62 V also shortens the first CLK
pulse there, notes/buf-sscold-amp-dead.md), no lock at ss_cold.

## Corners and mismatch issue

Attempt 4 (larger matching devices in the ring; not taken). Cause looked for first: the mismatch
range comes from the ring cells, not the combiner (the free-running ring's P edges alone, measured
at half supply in a block deck of the whole top at code 40 with INJ_EN low, spread 3.7 to 5.3% on
P and 5.9 to 7.0% on N over two fixed seeds at tt, against 0.02% without mismatch). A DC mismatch
run of 30 single devices at 10 uA each (tt) gives the current sigma of the starve devices: pfet_01v8_lvt
w=8 l=1 3.2%, nfet w=4 l=2 1.6%; long and narrow devices of the same kind: lvt w=4 l=4 0.76%, nfet
w=2 l=4 0.77%; the minimum-length switching pair (nfet w=0.84 l=0.15) sits near its threshold
when the starved input ramps through it, so its threshold mismatch shifts each edge.
Tried: starve devices lvt w=4 l=4 and nfet w=2 l=4 (dac diodes w=2 l=4 and w=1 l=4, ratio 2 kept),
switching pair twice as wide, latch w=0.53: the free-running mismatch spread fell to 1.4 to 1.8% (P)
and 1.5 to 2.9% (N) over three seeds, and the span held (code 63 at ff_cold 33.8 MHz, code 0 at
ss_hot 26.6 MHz, code 63 at ss_cold 35.1 MHz). But the locked spread grew: the wake bench at tt
(signoff sim wake --corner tt --samples 0, schematic) gave 14.8% at code 42 with a free-running
error of 0.07%, against 6.4% before. In a block deck locked from an arbitrary phase at the
free-running frequency (no PRE; P edges only) the long starve devices alone doubled the
injected cell's distortion (29% against 14.6%), while the wider switching pair alone left it as
it was (14.7%) but bought little mismatch (3.6 to 4.2% P over two seeds, against 3.7 to 5.3%).
Not taken: the injected cell's correction, not the mismatch, is the larger term once the devices
match.

Also seen (wake at ss_cold with the buffer's new amplifier, schematic): the IP wakes and locks at
ss_cold (code 48, free-running error 0.18%, period error 0.0003%, spur 30.6 dB below the carrier)
but spreads 12.9%: at 1.62 V the injected cell's hard pull against the starved drive (item 2 of
the cause above) is the largest term. The remaining lever is the architecture's resistor averaging
between neighbouring phases, which spreads cell 0's correction over several cells; it needs a PD
path that opens the averaging resistors (the one-edge preset puts full supply across two of them).

Attempt 5 (resistor averaging between neighbouring phases; not taken). Fourteen res_high_po_0p35
l=98 (about 100 kohm) in a ring over the phases T/14 apart (P0, N1, P2, N3, P4, N5, P6, N0, P1,
N2, P3, N4, P5, N6), with the buffer's new amplifier and the drawn combiner (wake bench at tt,
schematic ring, a scratch copy): spread 7.33% at code 21 (free-running error 0.25%), against 5.49%
at code 50 (0.10%) without the resistors in the same set-up; the ring runs faster (the resistors
feed each phase forward), and the sleep current rose to 34.5 uA, as expected from the preset's two
opposed neighbours. Not taken at this value; other values and the PD switches were not tried.

Where the spread comes from now (wake bench, schematic, buffer's new amplifier, drawn combiner):
the seven CLK sub-periods at tt are 4469 4451 4475 4462 4593 4348 4452 ps (5.49%), at ss_hot
4463 4438 4482 4463 4765 4210 4429 ps (12.4%): one CLK edge, cell 0's (P0 rises about 1.8 ns after
REF falls), is late by about 130 ps at tt and 270 ps at ss_hot. INJN pulls N0 down hard at REF's
fall while P0 rises on the starved current, and the combiner's crossing falls between them.

Attempt 6 (taken: more nfet starve current than pfet). With the dac's new diodes (each two ring
starve devices, equal P and N currents; notes/dac-settling.md) and the drawn ring and combiner
extracted, the wake at tt chose code 32 and spread 13.2% (spur 27.9 dB below the carrier). The
dac's VBN diode narrowed so that each ring nfet carries more than each pfet (wake bench at tt,
scratch copies): VBN diodes w=3.6 (1.11 x the nfet current): 9.67% at code 23; w=3.2 (1.25 x):
8.72% at code 15 (spur 26.6 dB). Taken with w=3.2, and the dac's reference moved from 27 to 29
units to bring the code back up (not run before CI; its figures are the CI run's, README). The
row is still missed at tt by these figures; the P/N ratio was not pushed further.

Attempt 7 (push-pull injection, then the ring's P and N delays balanced; taken). Wake bench,
`signoff sim signoff/raplock.toml wake --corner C --samples 0` on scratch copies with the ring and
combiner as schematics and the drawn ring's 13.7 fF on each phase node as capacitors (so the same
set-up gives 8.75% at tt with the committed circuit, against 8.72% with the extraction):
- pull-up pfets on cell 0 (on N0 while INJP pulls P0 down, on P0 while INJN pulls N0 down), each
  behind an INJ_EN switch, dummies on cells 1..6, gates straight on INJP/INJN: w=1: 8.32% at tt,
  7.99% at ss_hot; w=2: 6.91% tt, 6.25% ss_hot, 8.11% ss_cold; w=3: 6.99% tt, 8.93% ss_hot; with the
  nfet starve current 1.5 x the pfet's as well (w=1): 8.76% tt, 7.77% ss_hot, no lock of CLK at
  ss_cold (111 edges in 16 reference periods).
- Cause of what remained, from a block deck of the whole top at code 24, tt (INJ_EN rising at
  2 us, all fourteen phases saved; scratch, not committed). Free-running, cell 0 was slower than the
  others (1858 / 2948 ps fall / rise against 1580 / 2837): INJP and INJN are held low while INJ_EN is
  low, so the pull-ups were on and hung their inner node on P0 and N0. That is 1.2% of the period,
  the search trims it away, and it comes back as a shift when injection turns on. Second, every cell
  falls in 1580 ps and rises in 2837 ps, so each cell's N rises 630 ps after its P falls; the
  push-pull cell 0 switches both nodes together (skew 21 ps when locked), so its CLK edge sits
  about half of that skew away from the others'.
- Fix, part 1: the pull-ups' gates come from their own inverters (not INJN on P0's, not INJP on
  N0's), so they are off whenever injection is off: in the block deck cell 0 then runs as the
  others when free (1580 / 2837 ps).
- Fix, part 2: the dac gives the ring's pfets more current: the VBP diode and its copy into VBN
  are two of w=4.45 each (1.1 ring pfet starve devices' worth) instead of two of w=8, so each ring
  pfet carries 0.9 x I_dac and each nfet 0.625 x I_dac. Block deck, tt, code 24, still with the 29-unit
  reference (free-running at 44.8 MHz, not locked): fall 1653 ps, rise 1537 ps, skew -57 ps in
  every cell. The ring then runs 38% faster at the same I_dac: the dac's reference is 40 units.
- Both parts, pull-up w=2 (wake, same scratch set-up): spread 1.80% tt (code 24, free-running error
  0.17%, spur 51.1 dB below the carrier), 2.65% ff_hot, 4.43% ff_cold, 4.09% ss_hot, 11.06% ss_cold;
  locked supply 0.535 mA at tt, 0.677 mA at ff_hot. At ss_cold the cells are unbalanced again (block
  deck at ss, 1.62 V, -40 C, code 32: fall 1765 ps, rise 2692 ps, skew 463 ps), and cell 0's P0 rise
  after REF falls is one CLK edge 285 ps late.
- A failure on the way (scratch copy, extracted ring and combiner, VBP diode and copy two of
  w=4.45, 40-unit reference): codestep at ss_cold put 224 MHz exactly at code 63 (trim_span_high
  0.0016 LSB, limit 3) and settled in 55.7 ns at tt (limit 62.5): the extracted ring ran about 7%
  slower than the scratch schematic with 13.7 fF a node, and the smaller VBP diode slowed the bias
  pole. Fixed by the VBP diode at two of w=6 and a 28-unit reference (below: settle 47 to 50 ns,
  spans at least 14.7 LSB in codestep at the five corners).
- Integrated (scratch copies of the tree, `signoff sim ... --corner C --samples 0`, ring and
  combiner drawn with the pull-ups and their gate inverters and extracted): with the VBP diode at
  two of w=6 (1.5 starve devices, for the bias pole; the P/N ratio, 1.44, depends only on the copy
  into VBN and the VBN diode) and a 28-unit reference: 2.57% tt, 1.27% ff_hot, 3.95% ff_cold,
  5.03% ss_hot, 12.87% ss_cold; mismatch samples 1 and 2 at tt 5.50% and 7.24% (11.82% and 8.84%
  in the CI run of d59db0e). With the dac's two-stage bias of notes/pd-current.md attempt 3 on top
  (NB diode at 244 units' worth, the same gain): 2.47% tt, 3.58% ff_hot, 12.02% ss_cold.
- Still missed at ss_cold: there the pfet stack is slow again (block deck at ss, 1.62 V, -40 C:
  rise 2692 ps against fall 1765 ps, skew 463 ps, where tt has 57 ps), so the balance of tt does not
  hold; a switching pfet of 2.5 um instead of 1.68 took the skew only to 436 ps (block deck), and
  more pfet current (VBP diode two of w=4) to 352 ps at ss_cold but to -167 ps at tt. The corner
  dependence is the pfet stack's headroom at 1.62 V and -40 C; not resolved here.
