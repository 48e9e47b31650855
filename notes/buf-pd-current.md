# buf: 114 uA with PD high (power-down path through the amplifier's input pairs)

Seen: benches/blocks/comb_pd.sp at ff_hot (ff, 1.98 V, 85 C), first cut: pd_buf_current_ua = 114
(aim < 0.5). The amplifier's vb sat at 0.52 V and ao at 0.28 V instead of the rails.

Cause: in power-down the combiner's outputs rise to VDD, so both NMOS input devices of the amplifier
are fully on and join vb, sn and ao. PD pulled vb up (PMOS to VDD) and ao down (NMOS to VSS):
VDD -> pull-up -> vb -> MA1 -> sn -> MA2 -> ao -> pull-down -> VSS, about 114 uA.

Fix: vb is now pulled to VSS with ao (MA10 an NMOS on pdi); both tails are open, so the nodes the
on pair joins all sit at VSS. After the fix: pd_current_ua = 0.67 (comb 0.05, buf 0.63) at ff_hot.
Rule kept: a power-down clamp must not pull two nodes that a conducting device joins to opposite rails.

After the amplifier's change (NMOS pair, tail on pdb): pd_buf_current_ua = 0.76, pd_current_ua = 0.80 (comb_pd.sp's figures at ff_hot, schematic); the tail's gate and the mirror's supply switch open, ao to VSS.
