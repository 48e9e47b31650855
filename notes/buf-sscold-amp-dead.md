# buf: no clock at ss_cold, marginal at ss_hot (the self-biased amplifier at 1.62 V) - fixed

Seen: benches/blocks/comb.sp at ss_cold (1.62 V, -40 C), first cut, schematic: the combiner works
(swing_pp_mv = 619, vcm_mv = 927) but the buffer draws 0.68 uA and CLK/CNT never toggle. At ss_hot
(1.62 V, 85 C) it runs with CLK duty 55.1 % (limit 45-55). The sign-off run of the first circuit
saw no wake-up at ss_cold and a 39.0 % first pulse at ss_hot in the whole IP.

Cause, shown (scratch copy of comb.sp with the corner's models, 200-390 ns, first-cut cell): at
ss_cold the NMOS tail carries 0.11 uA and the PMOS tail 0.11 uA (about 25 uA at tt); vb sits at
0.645 V, sp at 1.56 V, the input common mode at 0.926 V. The PMOS pair sees |Vgs| = 1.56 - 0.93 =
0.63 V, under its cold ss threshold, and vb = 0.645 V leaves the NMOS tail under its own: the loop
that biases both tails from the amplifier's drain vb has settled at (near) zero current, and ao
moves only between 0.67 and 0.74 V. At ss_hot the same loop gives 2.8 uA (ao 0.11 to 1.43 V): it runs,
slow and lopsided. The combiner's common mode (VDD less Rl times its current) leaves the PMOS pair
no headroom at 1.62 V whatever the temperature. benches/bufstart.sp run on the first-cut cell at
ss_cold (scratch, same models) prints no start_ns: 1 CNT edge after PD fell, 0.8 uA in the buffer.

Fix: an NMOS pair (w=2) with a PMOS mirror load (w=1) and a tail whose gate is pdb (w=0.42 l=0.8,
in triode at Vgs = VDD). An NMOS pair needs only Vgs + the tail's Vds below the common mode; the
tail is a logic level, not a loop, so there is no zero-current state. Tail current (scratch comb.sp
runs): 13.8 uA ss_cold, 14.4 ss_hot, 22.2 tt, 32.3 ff_hot, 36.3 ff_cold. The buffer's first inverter
is now n 0.42 / p 0.84 (threshold near the middle of ao's swing).

Figures after the fix (schematic):

| corner | CLK duty (comb.sp) | first pulse (comb.sp) | I buf, CLK running (comb.sp) | gateoff oeq_fall_ns | gateoff min_clk_high_pct | bufstart start_ns |
|---|---|---|---|---|---|---|
| tt | 50.9 % | 50.9 % | 87.5 uA | 25.0 | 50.8 | 12.3 |
| ss_cold | 48.8 % | 48.8 % | 70.6 uA | 30.9 | 48.6 | 17.2 |
| ff_hot | 51.8 % | 51.8 % | 107.1 uA | 22.5 | 51.8 | 12.2 |
| ff_cold | 50.6 % | 50.6 % | 107.9 uA | 30.1 | 50.6 | 12.2 |
| ss_hot | 51.5 % | 51.5 % | 72.5 uA | 20.6 | 51.4 | 12.6 |

gateoff and bufstart: `signoff sim signoff/raplock.toml BENCH --corner C --samples 0`; comb.sp:
the deck with the corner's model includes, supply and temperature as signoff writes them.
The whole-IP first pulse (wake) is not rerun here.
