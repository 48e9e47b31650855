# wake: no operating point at ff_cold

Seen: `signoff sim signoff/raplock.toml wake --corner ff_cold --samples 0` (extracted combiner,
buffer's new amplifier) ran for 24 minutes without a time point: dynamic gmin stepping, true gmin
stepping and source stepping all failed, and ngspice's transient operating point did not end. The
same deck ended its operating point with the combiner's schematic in place of its extraction and
with the first buffer as well (scratch copies, op only), so no one block causes it.

Fix: the wake bench starts from all nodes at 0 V (`.tran 1n 6.6u uic`), with no operating point.
From power-up the logic holds PD high (EN is low), which presets the ring, clears the buffer's
latches and holds the dac off, all within the 50 ns before EN rises; a 100 ns trial at ff_cold
ran in 4 s.
