# model: the planted circuit fault

The model bench simulates the ring and combiner from their extraction, so a slip in
cells/raplock_ring.spice (the injection devices at a quarter of their width) never reaches it,
and even on the schematic ring a quarter-strength injection left detune_pct at 15.9%
(notes/model-bench-first-runs.md): the lock is far stronger than the range needs.

The slip taken is in raplock_std, which every run simulates from its netlist: the pull-up pfet
of INJN's output NOR (XMN_P) at the kit's minimum width. Both runs were
`signoff sim signoff/raplock.toml model --corner tt --out build/sim_model_fault` on a scratch
copy of the tree at 1d751da with only that line changed (the design's own figures from the same command on an unchanged tree, notes/model.md):

| XMN_P width | spur at 0, -2.5%, +2.5% (dB below carrier) | detune_pct | row detune_range_tt (min 2.5%) |
|---|---|---|---|
| 10.4 um (the design) | 39.7 after calibration (model) | 16.4% | met |
| 1.04 um (a dropped digit) | | 6.55% | met: not caught |
| 0.42 um | 13.28, 11.94, 11.91 | 0 | missed: caught |

At 0.42 um INJN rises so slowly that the two injection edges no longer pull cell 0 alike, and
the half-period asymmetry puts the +/-32 MHz spur above -18 dBc at every detuning run, so the
model's range is zero. The patch is tests/faults/std_injn_pullup_min.patch, caught by the
project row detune_range_tt (model.detune_pct at tt alone).
