# flow: INJ_EN is decoded from three state flops

Seen: `signoff sim signoff/raplock.toml flow --out build/sim_flow` gave
`flow.unregistered_outputs = 1`, with INJ_EN driven by an `or4_1` whose inputs are three state
flops and OEQ. PD, PRE, OE and the six TRIM bits passed.

Cause: the RTL assigns `inj_en = state == S_PRE || state == S_INJ || state == S_RUN || oeq`.
Yosys re-encodes the state register one-hot, so the three states become three flops and INJ_EN
an OR of them. A change between two of those states can glitch INJ_EN low (DR-16). PD passes
only because the one-hot encoding gives S_OFF a flop of its own (`nor2b_1` of that flop and
OEQ). A binary encoding would fail it as well.

Fix (in the RTL, not done here): a flop set on entry to S_PRE and cleared by EN, ORed with OEQ
in one gate, and a flop of its own for the OFF state ahead of PD, so that neither output
depends on the encoding that synthesis chooses.
