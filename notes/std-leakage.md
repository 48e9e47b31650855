# std: power-down leakage 0.197 uA at ff_hot

Seen: benches/blocks/std.sp at ff_hot (ff, 1.98 V, 85 C), INJ_EN low, REF running:
off_current_ua = 0.197, against a block aim well under 0.2 uA (whole IP 2 uA).

Cause: with INJ_EN low, node A sits low, so A's driver pfet (pfet_01v8, 4 um, l=0.15)
is off with the full supply across it. pfet_01v8 leaks about 57 nA/um at ff, 85 C
(single-device sweep); nfet_01v8 only 0.05 nA/um, pfet_01v8_hvt 0.1 nA/um.

Fix: the pfets that are off while disabled are hvt: A's driver (pfet_01v8_hvt, widened
from 4 to 8 um so that A rises as fast as before) and the NOR's enable pfet.
Now off_current_ua = 0.00012 at ff_hot, 0.00056 at tt.
