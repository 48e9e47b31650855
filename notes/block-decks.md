# Block decks in benches/blocks

Three block decks are kept. Each runs under a scratch configuration of kind models (signoff sim
with the deck as a bench, the ring and combiner from their extraction), or alone with `ngspice -b`
from the repository root at tt, 27 C and the schematic. None of them sets `.temp`, because a deck's
own line comes after the corner's and wins (notes/gateoff-temperature.md).

| deck | runs | kept because |
|---|---|---|
| `std.sp` | raplock_std into the running ring's cell 0, with the dac, combiner and buffer wired as in cells/raplock.spice | the only bench of the INJP/INJN skew into the real load (notes/std-design.md) |
| `dac_start.sp` | raplock_dac alone into the ring's starve gates: start from PD, sleep current, I_dac at every code | the dac's transfer and start are not read apart from the ring anywhere else |
| `comb.sp` | raplock_comb and raplock_buf from ideal phases: CLK duty, first and last pulse, currents, the clear with the phases stopped, CNT at 1.35 x and 0.74 x | the buffer's duty and currents per block (notes/buf-design.md) |

Changes to the kept decks:
- `std.sp` loads the std with the ring itself in place of one nfet w=2 gate, and drops the load sweep.
- `dac_start.sp` drops its `.temp` and corner lines and prints one name per code (for example
  `nb_1mv_ns_c32`), so signoff can judge each figure.
- `comb.sp` drops its `.temp`, drives each phase through 1 kohm (a ring cell's output, as gateoff
  and bufstart do) in place of 100 ohm, gives OE 0.2 ns edges and puts the 2 fF wire estimates of
  cells/raplock.spice on OUTP and OUTN.

## Removed

| deck | reason |
|---|---|
| `ring.sp` | a dac stand-in (ideal current into w=2 l=2 diodes) in place of raplock_dac. Its figures are covered in the IP by codestep (trim span), startup (start-up) and pd (power-down) |
| `ring_start.sp` | the same stand-in. The start from all ring nodes equal is a run of benches/startup.sp |
| `ring_pre.sp` | the same stand-in, with a REF frequency around 60 MHz. PRE's release and the settling are wake's lock_settle row, and the detuned runs belong to the model bench (pending row model) |
| `ring_lock.sp` | the same stand-in, so its lock range was not the IP's. The lock range comes from the model bench's two locked runs at -2.5 % and +2.5 % detuning (pending rows model and raplock:spec:detune_range) |
| `dac.sp` | 10.3 us of simulated time for the transfer, LSB, DNL and settling, now given by dac_start.sp (transfer, start) and codestep (settling with the ring as the load) |
| `comb_pd.sp` | fixed to ff_hot by its own lines. The IP's power-down current at ff_hot is the pd bench's row |
