# layout: ring LVS, the latch's cross gates on the wrong node in the N half

Seen: the first drawn raplock_ring passed DRC, and LVS (`signoff run signoff/raplock_ring.toml
--only drc,lvs`) failed: "in the layout, port P0 lacks 1 nfet_01v8 gate, 1 pfet_01v8 gate", the same
for P1..P6.

Cause: layout/core.py draws a cell's N half as the mirror image of its P half through a table of
net names (IP to IN, OP to ON, ...), written one way only. ON, the P half's latch gate, had no entry,
so the mirrored latch devices (XLNN, XLPN) got ON on their gates instead of OP: their gates and
drains on one node, and P(i) one nfet and one pfet gate short.

Fix: the table is made symmetric (every pair both ways). LVS: 154 devices and 23 ports match.
