# raplock_buf: design

The buffer turns the combiner's differential output (OUTP, OUTN) into the rail-to-rail ungated
clock u, and gates it into CLK and CNT with an integrated clock gate that can close without a
clock.

## Input amplifier

An NMOS pair (XMA1, XMA2) with a PMOS mirror load (XMA3, XMA4) and a tail (XMA5) whose gate is the
PD inverter's output pdb, at VDD while PD is low. The amplifier needs no bias pin and has no
zero-current state, because no node of the amplifier sets its own tail current. It conducts as
soon as PD falls or the supply rises, and benches/bufstart.sp shows it (row buf_start).

The first cut used a self-biased complementary pair. At 1.62 V the combiner's common mode (0.93
to 0.98 V) left the PMOS pair about 0.65 V of |Vgs| less its tail's drop, and the loop settled at
zero current at ss_cold with no clock (notes/buf-sscold-amp-dead.md). The NMOS pair needs only
Vgs plus the tail's Vds below the common mode.

The tail runs in triode, so its current tracks VDD: about 14 uA at ss_cold, 22 uA at tt and 36 uA
at ff_cold. ao swings from the pair's source (about 0.05 to 0.2 V) to VDD, and the pair steers
fully at the combiner's 0.3 V single-sided swing. Two inverters restore ao to u and give ub. The
first inverter's n 0.42 / p 0.84 puts its threshold near the middle of ao's swing (u duty 49 to
51.5 %, notes/buf-duty.md).

## Clock gate

OE passes L1 (transparent while u is low) and L2 (transparent while u is high), a flip-flop on
u's rise against metastability. L3, the clock-gate latch, is transparent while u is low, so its
output g changes only while u is low. CLK = u AND g and CNT = u AND NOT g then carry no runt
pulse. OEQ is g.

| latch | transparent | output | reset value |
|---|---|---|---|
| L1 | u low | q1n = NOT OE | 1 |
| L2 | u high | q2 = OE | 0 |
| L3 | u low | q3n = NOT g | 1 |

The CLK gate's series PMOS are 2 um. With 1 um, CLK's duty sat 3.3 % under u's at ss_cold; with
2 um it is within 0.8 %. The output pfets of u, CNT and CLK are hvt, because they are off with the
supply across them in power-down (pfet_01v8 leaks about 40 nA/um at ff, 85 C, hvt 0.07 nA/um). They
are 1.35 x (u, CNT) and 1.7 x (CLK) the width of the regular devices they replaced, since hvt gives
0.73 to 0.77 of the drive at 1.8 V (notes/buf-pd-current.md).

## Clock-free clear

Node x follows OE up at once through XMD1 and falls through a res_high_po resistor (two halves of
l=48, about 97 kohm) into a MOS capacitor (XMDC, 42 um2, about 360 fF) once OE is low. When x
passes XMD4's threshold, the reset r clears L1 to L3, so OEQ falls even with the clock stopped.
The delay is R C ln(VDD/Vth) with Vth a near-fixed share of VDD, so it follows the resistor's
corner (about +/-15 %) and not a transistor's drive (notes/buf-clear-corners.md). The discharge
switch XMD2 sits below the resistor, because between x and the resistor it worked as a source
follower at ss_cold. The normal close takes at most about 3 ungated cycles (13.4 ns), so with the
clock running the reset only clears latches that are already clear.

PD opens the tail and the mirror's supply switch (XMA8), pulls ao to VSS and resets the latches:
CLK, CNT and OEQ are low and no static current flows.

## Figures

Schematic runs of benches/blocks/comb.sp at each corner's models, supply and temperature, made
before the 2 fF estimates on the latch and gate stacks (notes/wire-loads-undrawn.md). CLK drives
100 fF, whose C V f is about 40 uA at tt.

| corner | CLK duty | first pulse | I (OE high) | I (OE low) | clear, clock stopped | CNT duty at 1.35 x / 0.74 x |
|---|---|---|---|---|---|---|
| tt | 50.9 % | 50.9 % | 87.5 uA | 54.4 uA | 25.1 ns | 51.2 / 50.6 % |
| ss_cold | 48.8 % | 48.8 % | 70.6 uA | 41.4 uA | 31.0 ns | 48.7 / 49.3 % |
| ff_hot | 51.8 % | 51.8 % | 107.1 uA | 70.4 uA | 22.7 ns | 52.0 / 51.1 % |
| ff_cold | 50.6 % | 50.6 % | 107.9 uA | 71.5 uA | 30.3 ns | 50.5 / 50.3 % |
| ss_hot | 51.5 % | 51.5 % | 72.5 uA | 42.8 uA | 20.8 ns | 51.9 / 51.0 % |

The same deck after its change (phases through 1 kohm, OE edges 0.2 ns, 2 fF on OUTP and OUTN) with
the buffer's stack estimates, `signoff sim build/cross/crossings.toml comb --corner tt` on a
scratch configuration with the combiner extracted, gives at tt: CLK duty 51.5 %, first pulse 51.5 %,
89.8 uA with OE high, 54.4 uA with OE low, clear 25.0 ns, CNT duty 51.4 / 50.7 %. The other corners
were not rerun.

The power-down current of the combiner and buffer was 0.76 uA at ff_hot in the comb_pd block deck,
which is no longer kept (notes/block-decks.md). The IP's own power-down current is the pd bench's.
