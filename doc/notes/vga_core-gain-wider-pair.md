# vga_core: a wider input pair for the maximum gain

A wider pair at the same tail current runs in lower inversion, so its gm/ID is higher at every corner. It was tried against the maximum gain with slow transistors and fast passives at 1.08 V, and it bent the gain law instead.

| Pair | Maximum gain, ss_bcs_lv_hot | Best-fit error, ss_bcs_lv_hot | Bandwidth at maximum gain, ss_cold |
|---|---|---|---|
| 22u, four 5.5u fingers (commit 7f32d84) | 15.476 dB | 0.613 dB | 327.84 MHz |
| 24u, four 6u fingers | 16.033 dB | 0.819 dB | 320.43 MHz |
| 26.4u, four 6.6u fingers | 16.623 dB | 1.046 dB | not run |
| 30u, four 7.5u fingers | 17.383 dB | 1.348 dB | not run |

The first row comes from `signoff sim benches/crossings.toml gain --corner ss_bcs_lv_hot --samples 0` and `signoff sim signoff/vga.toml ac --corner ss_cold --samples 0` on commit 7f32d84, extracted core. The other rows rerun those two decks on a copy of the same extraction with every pair finger widened and its junction areas scaled (a script in build/, not kept), so the wiring is that of the drawn 22u pair.

## Cause

With the 26.4u pair the gain rose by 0.93 dB at vctrl 0.1 V, by only 0.60 dB near 0.66 V and by 1.15 dB at 0.9 V (at 1.2 V, scaled with the supply). The generator's replica half-cell copies the 22u/0.35u pair as a diode, so that its tails see the cells' drain voltage. The wider pair needs 16 mV less gate-source voltage, so the cells' pair sources, and the tails' drains with them, sit 14 mV higher than with the 22u pair that the replica copies. The cells' tails then carry about 1% more current than the replica's, and the NMOS loads take it.

An operating-point deck of the analog top at ss_bcs_lv_hot on the schematic core (in build/, not kept) gave for S2:

| Figure | 22u pair | 26.4u pair |
|---|---|---|
| Tail current, vctrl 0.9 V | 129.8 uA | 131.2 uA |
| Output common mode, vctrl 0.9 V | 672.2 mV | 657.7 mV |
| NMOS-load current, vctrl 0.66 V | 5.28 uA | 6.25 uA |
| Gate-source voltage of the pair, vctrl 0.9 V | 437.7 mV | 421.7 mV |
| Pair source voltage, vctrl 0.9 V | 195.4 mV | 209.3 mV |

Note that the width does not remove the corner's loss either. At L=0.35u and ss_hot the gm/ID tables (`make gmid`) give 12.45 at 4.9 uA/um and 11.69 at 5.9 uA/um for the 22u pair, and 14.2 and 13.4 for a 33u pair at the same two currents, so gm/ID falls by about 6% for the fast resistors' 22% more tail current at either width.

## Fix

A wider pair needs the replica's input devices in the generator to follow it, which is outside the core. The maximum gain was raised in S1's degeneration instead (doc/notes/vga_core-gain-fast-passives.md).
