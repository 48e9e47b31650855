# dac: no headroom under the VBP diode (bias contract)

Seen: benches/blocks/dac.sp at tt: idac_code63_ua = 12.07 (12.50 nominal), lsb_code32_pct = 0.63
(0.81 nominal), dnl_max_lsb = 0.32 with no mismatch at all. At ss_cold (ss, 1.62 V, -40 C)
code 63 gives 8.6 uA with VBP = 0.054 V (operating-point check, not the full deck).

Cause: the contract's VBP diode, pfet_01v8 w=2 l=2, needs VSG = 1.46 V at 7.4 uA and 1.60 V
at 12 uA at tt (long-channel |Vt| near 1 V). The array's drains sit at VBP = 0.34 to 0.20 V,
so the top codes run the units and switches into triode and the current compresses. At
ss_cold the diode alone needs VSG = 1.66 V for 12.5 uA, more than the supply: no sink can
deliver the top codes there. (w=8 l=2: 1.41 V; pfet_01v8_lvt w=2 l=2: 1.23 V.)

Fix: none inside the dac without breaking the contract. Proposed to the lead: a wider or lvt
VBP diode (and the ring's pfet starve devices scaled to match), e.g. pfet_01v8_lvt w=2 l=2.
Tried in the dac: unit w=1 l=4 instead of w=0.5 l=8 (same area): worse, 11.87 uA at code 63.

Fix taken (lead, bias contract changed): the VBP diode and its copy are now pfet_01v8_lvt w=4 l=1
(operating point, one device at 12.5 uA: VSG 0.79 V at tt, 0.95 V at ss_cold), and the ring's pfet
starve devices pfet_01v8_lvt w=8 l=1, so the mirror ratio stays 2 on both rails. The dac's block
deck has not been rerun with it yet; the first wake window read 223.1 MHz at code 32 at tt.

Later (notes/dac-settling.md): the diodes are now two ring starve devices each (pfet_01v8_lvt
w=8 l=1, nfet w=4 l=2) at 4x the current, the same VSG and VGS as above; codestep at ss_cold
(schematic) gives 7 x the ring frequency 245.9 MHz at code 63 and 177.3 MHz at code 0 (the old dac: 238.8 and 172.2).
