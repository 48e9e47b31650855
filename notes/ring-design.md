# raplock_ring: how the cell is sized

This note keeps the reasons that used to open `cells/raplock_ring.spice`; the cell itself now
carries only labels and short reasons beside its devices.

## Topology

Two rings of seven current-starved inverters, P (P(i+1) is the inverse of P(i), P0 the inverse
of P6) and N the same, with a cross-coupled latch in every cell that holds P(i) and N(i)
complementary. The P outputs rise in the order P0, P2, P4, P6, P1, P3, P5, one seventh of a
period apart. PD or PRE presets the one-edge state P(i) = i mod 2 with N complementary. PD expects
the dac off (VBN at VSS, VBP at VDD), so nothing draws current; PRE keeps the bias on and its
presets overpower the starved inverters (up to I_dac / 1.5) and the latch. PD, PRE and INJ_EN
each enter through the block's own input inverter.

## Bias contract

VBN and VBP are the gates of the dac's nfet and pfet diodes that carry I_dac. The VBP diode is
1.5 ring pfet starve devices' worth and the VBN diode 1.6 nfet starve devices' worth, fed 0.74 of
the sum, so each pfet is limited to I_dac / 1.5 and each nfet to I_dac / 2.16 (nominally 30 and
21 uA at code 32 with IBIAS = 10 uA). The ring runs at 32 MHz near code 27 at tt as drawn and
extracted (the search chose code 26 in the CI run of 4c1cb80).

## Sizes

- Starve devices are 8 um2 each (at least 4 um2, for the mismatch range of the sub-periods, DR-2)
  and of the same kind and length as the dac's diodes (nfet w=4 l=2 on VBN, pfet_01v8_lvt w=8 l=1
  on VBP), so the mirror ratios hold at every corner. The pfet is lvt because a regular pfet of
  l=2 needs VSG 1.66 V at 12.5 uA at ss_cold (notes/dac-headroom.md).
- The switching nfet is of minimum length and twice the minimum width. The switching pfet is
  pfet_01v8_lvt w=1.68 l=0.35 (the kit's shortest lvt pfet): the regular pfet's threshold, not the
  starve current, set each rising edge at 1.62 V, -40 C, and cell 0's CLK edge was one edge late
  there (notes/spread-cell.md). w=0.84 left cell 0's lvt pull-up stronger than the cell's own
  pull-up (4.97% at ss_cold in the locked block deck), w=3.36 slowed ff_hot by 13% (a longer
  overlap of the two switches against the starved currents). With l=0.38 regular devices the pair
  limited the current and f rose only 16% for +25% I_dac (notes/ring-span.md). Gate area on the
  previous node about 0.71 um2.
- The latch is unstarved and weak (W/L about 0.14 for the nfet, 0.42 for the narrow, high-|Vt|
  pfet), so its pull during a transition stays near 3.5 uA, under the 15 uA that a starved inverter
  gives at code 0. Its gate area, 2.9 um2 on each node, is the node's main load, sized so that
  2 I_dac = 20 uA gives T/14 = 2.23 ns (32 MHz) at code 32 at tt. The large area also helps P/N
  matching.
- The preset devices are minimum size and sink or source over 100 uA, several times the starved
  drive plus the latch. Each node carries one active pair and one tied off, so all nodes carry the
  same drains.

## Injection

Injection is on cell 0 alone, push-pull, behind INJ_EN's switches. While REF is high INJP pulls P0
down and a pfet (gate injpb, the inverse of INJP) pulls N0 up; while REF is low INJN pulls N0 down
and a pfet (gate injnb) pulls P0 up. Both nodes of cell 0 move together at each REF edge, so the
combiner sees P0 and N0 cross near mid-supply as in the other cells. Pull-downs alone moved one
node hard and left the other to rise on the starved current, which gave one late CLK edge
(notes/wake-spread.md attempt 7). Cells 1 to 6 carry identical dummy devices, off, so all fourteen
nodes see the same load.

The pull-downs (nfet w=0.42 l=0.5) set the lock range. Their INJ_EN switch lies below them, so with
INJP and INJN static low the switch adds nothing to the node. The pull-ups are pfet_01v8_lvt
w=2 l=0.5 behind pfet_01v8_lvt switches w=1.68 l=0.35, the kind of the cells' own switching pfet,
so that cell 0's pull-up tracks the other cells' over the corners (regular pull-ups with the lvt
switching pfets: 6.65% at ss_cold in the locked block deck, notes/spread-cell.md). w=2 was the best
of w=1, 2 and 3 as regular pfets in the wake bench's spread (8.3, 6.9 and 7.0% at tt; 8.0, 6.2 and
8.9% at ss_hot; scratch runs with the pull-ups' gates still on INJP/INJN and a schematic ring and
combiner, notes/wake-spread.md attempt 7), and was not swept again as lvt. Their switches have W/L
4.8 against the pull-up's 4, so both share the drop.

The pull-ups' gates come from their own minimum inverters (injpb, injnb). INJP and INJN are held
low while INJ_EN is low (raplock_std), so taken straight they turned the pull-ups on and hung their
inner node on P0 and N0 during the search: cell 0 was slower than the others by 1.2% of the period
then, a shift when injection turns on. The inverters' delay behind the pull-downs was not measured
alone.

## Wire loads

The ring is drawn (layout/core.py) and simulated from its capacitance-only extraction, so it
carries no estimated wire loads. The fourteen phase wires are drawn inside this cell out to its
pins on the top edge, which meet the combiner's inputs by abutment (DR-18).
