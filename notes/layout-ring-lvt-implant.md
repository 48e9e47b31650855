# layout: the lvt pull-up stack left an lvtn gap (DRC lvtn.2)

Seen: with RING_CELL's J and F (cell 0's injection pull-ups and their switches, and the dummies
of the other cells) set to plvt, `signoff run signoff/raplock_ring.toml` first failed LVS (the
stack was drawn as regular pfets: `injstack` drew no implant), then, with an lvtn box over the
stack alone, DRC: 14 of lvtn.2 (minimum lvtn spacing 0.38 um), the stack's implant 0.2 um from
each starve pfet's own.

Fix (layout/core.py, `injstack`): one lvtn box over the stack that reaches the starve pfets'
implant on both sides (asserting that J, F and SP are of one kind, since they share P row 1).
DRC and LVS clean; the ring's sign-off passed in the CI run of 3143fb0.
