# vga_core: a larger output divider for the maximum gain

R_D carries no common-mode current and the generator's replica does not copy it, so a larger R_D raises R_par, and with it the maximum gain, without moving any operating point. Each half was lengthened from 8.9u to 9.45u (about 6%, 2.36 to 2.50 kohm at tt). It raised the gain but stopped the p1db bench at ff_hot, as the lighter degeneration in every stage did (doc/notes/vga_core-gain-uniform-degeneration.md).

| Figure | Corner | 8.9u (commit 7f32d84) | 9.45u |
|---|---|---|---|
| Maximum gain | ss_bcs_lv_hot | 15.476 dB | 16.585 dB |
| Maximum gain | ss_bcs_lv_cold | 15.678 dB | 16.829 dB |
| Best-fit error | ss_hot | 0.391 dB | 0.457 dB |
| Best-fit error | ss_bcs_lv_hot | 0.613 dB | 0.684 dB |
| Bandwidth at maximum gain | ss_cold | 327.84 MHz | 316.25 MHz |
| Peaking | ff_cold | 1.678 dB | 1.619 dB |
| Compression at the last step of the 0.1 V record | ff_hot | 1.32 dB | 0.92 dB |

The 8.9u column comes from `signoff sim signoff/vga.toml gain|ac|p1db --corner CORNER --samples 0` and `signoff sim benches/crossings.toml gain --corner CORNER --samples 0` on commit 7f32d84, extracted core. The 9.45u column reruns the same decks on a copy of that extraction with the divider resistors substituted (a script in build/, not kept). Its compression figure comes from the p1db deck's 0.1 V level alone on the extraction of the first attempt's layout, with every degeneration resistor set back to 2.84u and the divider substituted. That layout's 26u by 30.5u degeneration capacitors do not act at the bench's 10 MHz.

## Cause

At vctrl 0.1 V the last step of the p1db record is set by S1's limited output and by the large-signal gain of S2 and S3, which runs above their small-signal gain while one NMOS follower load turns off over part of each cycle. With that follower off, R_D and R_L set the side's conductance, so the larger R_D raised the output at the last step until it compressed by less than 1 dB, and the bench gave no figure.

## Fix

The gain was raised in S1's degeneration instead, where S1's tail current holds the output at the low-gain end (doc/notes/vga_core-gain-fast-passives.md).
