# dac: code steps settled in 200 to 254 ns, not within SETTLE = 62.5 ns (fixed)

Seen: `codestep` (benches/codestep.sp: dac, ring, comb, buf; TRIM 31 -> 32, 32 -> 0, 0 -> 63;
settle = from the step until every ring period, each P phase rising to rising, stays within 0.1%
of its final value), schematic, the dac of commit da9a4aa, one `signoff sim ... codestep --corner C`
each:

| corner | 31 -> 32 | 32 -> 0 | 0 -> 63 | worst |
|---|---|---|---|---|
| tt | 200.5 ns | 227.5 ns | 201.8 ns | 227.5 ns |
| ss_cold | 184.7 | 207.4 | 174.4 | 207.4 |
| ff_hot | 211.8 | 250.6 | 220.9 | 250.6 |
| ff_cold | 172.0 | 202.6 | 178.5 | 202.6 |
| ss_hot | 228.9 | 253.7 | 214.8 | 253.7 |

On the MSB carry (one LSB, -0.7% in period at tt) the period first moved 1.4% the wrong way.

Cause, shown in a scratch deck (the dac alone with the ring's fourteen starve pairs as loads,
drains at mid-supply, tt; not committed): the binary units were opened at their drains, so an
off unit's drain X fell to VSS and its mirror device went into triode. At each step the units
that changed state changed their gate charge (triode holds more channel charge than saturation),
and that charge came from or went to NB, the IBIAS diode's gate: NB moved by 12.3 mV (31 -> 32),
4.7 mV (32 -> 0) and 20.8 mV (0 -> 63), and NB settles slowly (a 10 uA diode against the gates of
279 long units, several pF). On the carry the 32 units' drains, at VSS, also took their charge
from VBP: VBP fell 70 mV at once. The old notes' two poles (VBP, then VBN) were the smaller part.

Fix (cells/raplock_dac.spice):
- every binary unit steers its current, to VBP (bit 1) or to VDD (bit 0), through two switches;
  the mirror device stays in saturation with its drain near 1 V. NB moved 0.3 mV at each step
  (same scratch deck).
- the diodes carry 4x the current at the same density: the VBP diode and its copy are two of the
  ring's pfet starve devices each (pfet_01v8_lvt w=8 l=1), the VBN diode two of its nfet starve
  devices (w=4 l=2), so each starve device carries I_dac/2 with no width-bin error (the old w=4
  and w=2 diodes gave the ring's pfets 6% less and its nfets 8% more than these at tt). NB is 30
  units' worth (0.33 uA a unit; 31, exactly 4x, gave 19.5 / 19.3 uA per N / P starve device at
  code 32, tt, for the contract's 20 uA; 30 gives 20.1 / 19.9 uA). 2x was tried: 50 to 80 ns at tt
  in the scratch deck.
- in PD the base and every unit are steered to VDD (their drains stay up), so NB sees no change
  of charge when PD falls either. With the 4x dac and the units opened in PD, `startup` at ff_hot
  gave 225.8 ns (limit 200; the old dac 197.8 ns, README); with the PD steering, `startup`
  (schematic, one run each) gives 68.6 ns at tt, 78.7 ns at ff_hot, 49.4 ns at ff_cold and 63.1 ns
  at ss_hot (ss_cold not run).

After the fix (same bench, schematic, one run per corner):

| corner | 31 -> 32 | 32 -> 0 | 0 -> 63 | worst | f0 | f31 | f32 | f63 (CNT, MHz) | span below / above 224 MHz | DNL at the carry | CNT duty at 0 / 63 | dac VDD current at code 32 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.2 ns | 26.6 ns | 30.2 ns | 30.2 ns | 172.55 | 222.19 | 223.76 | 271.04 | 32.9 / 30.1 LSB | +0.006 LSB | 49.3 / 50.5% | 87.1 uA |
| ss_cold | 7.7 | 24.1 | 35.7 | 35.7 | no CNT (ring x 7: 177.29) | (211.85) | (212.94) | (245.89) | (ring: 42.9 / 20.1) | (ring: +0.003) | no CNT | 80.4 |
| ff_hot | 10.5 | 27.3 | 29.1 | 29.1 | 137.84 | 195.46 | 197.31 | 254.19 | 46.7 / 16.3 | +0.002 | 49.7 / 49.3 | 93.1 |
| ff_cold | 7.6 | 20.0 | 32.7 | 32.7 | 128.31 | 184.51 | 186.31 | 241.22 | 53.4 / 9.6 | +0.002 | 49.1 / 49.0 | 91.2 |
| ss_hot | 7.6 | 25.1 | 32.0 | 32.0 | 196.53 | 237.70 | 238.99 | 277.57 | 21.4 / 41.6 | +0.002 | 47.3 / 18.5 | 83.5 |

ss_cold: the buffer gives no clock at 1.62 V, -40 C (notes/buf-sscold-amp-dead.md), so CNT has no
edge and the CNT figures are missing (their rows fail there); the bracketed figures are the ring's
P phases x 7 from the same run.

Costs, each from a run named here:
- the dac's own VDD current is 87 uA at code 32, tt (codestep; it was 19.3 uA), so the IP's
  locked current rises by about 68 uA to about 0.52 mA of 0.75 mA (estimate from the two codestep
  runs; the wake bench has not been rerun).
- power-down: the array mirrors whatever enters IBIAS into VDD, 5.2 x I(IBIAS). `pd` at ff_hot
  (bench bias off, its 10 Mohm still feeding about 0.15 uA into NB): 1.93 uA against 2 uA (it
  was 1.09 uA). With IBIAS left on in PD the dac would draw about 52 uA: IBIAS must be off in
  power-down, as the wake bench has it. Open for the lead: the 0.07 uA margin.
- the dac's old block deck (benches/blocks/dac.sp) still loads the bias lines with the old starve
  devices and opens units; it was not rerun.

`wake` at tt (schematic, one `signoff sim ... wake --corner tt`) with the fixed dac: CAL_OK, trim
code 32, free-running 223.765 MHz (0.105%), READY 5.768 us, locked current 0.522 mA (0.452 mA with
the old dac, README), spur 40.2 dB (43.3), but the locked sub-period spread is 9.38% against 8%
(6.42% with the old dac, README): a regression, open. The free-running CNT sub-period spread in
codestep at tt is small with either dac (0.12% old, 0.03% new at code 32), so it comes with
injection: a likely cause, not shown, is the P/N balance of the starve currents, which the old
diodes tilted (N 8% over P) and the new ones make equal, and which sets how cell 0 takes the
injected pulls. One check, `wake` at tt with only the diodes changed back to the old widths at
4x (four pfet_01v8_lvt w=4 l=1 for the VBP diode and for the copy, four nfet w=2 l=2 for VBN; not
committed): sub-period spread 7.14%, spur 43.8 dB, code 33, free-running 223.435 MHz (0.25%),
0.520 mA. So the balanced diodes cost the spread at tt; the tilted ones were not run in codestep
or at other corners. For the lead: keep the balance and fix the injected cell, or take the tilt.

Not run: `startup` at ss_cold, `pd` at other corners, `wake` at corners other than tt, and mismatch samples of
the carry (the units are one by one as before; their current density is 4x, which helps their
matching).
