# vga_core: lighter degeneration in every stage

The first repair of the maximum gain with slow transistors and fast passives at 1.08 V shortened the degeneration resistor of every stage, S1's halves and the unit cell alike, from 2.84u to 2.3u (402 to 332 ohm at tt), and drew the degeneration capacitors 26u wide and 30.5u long. It reached the gain, but the p1db bench stopped at ff_hot with "no step compresses by 1 dB", so the p1db row lost its figure there.

| Figure | Corner | Commit 7f32d84 | 2.3u in every stage |
|---|---|---|---|
| Maximum gain | ss_bcs_lv_hot | 15.476 dB | 16.452 dB |
| Maximum gain | ss_bcs_lv_cold | 15.678 dB | 16.630 dB |
| Bandwidth at maximum gain | ss_cold | 327.84 MHz | 313.97 MHz |
| Peaking | ff_cold | 1.678 dB | 1.077 dB |
| Compression at the last step of the 0.1 V record | ff_hot | 1.32 dB at 689 mVppd | 0.93 dB at 721 mVppd |

The figures come from `signoff sim benches/crossings.toml gain --corner CORNER --samples 0` and `signoff sim signoff/vga.toml ac|p1db --corner CORNER --samples 0` on the extracted core, with the files of commit 7f32d84 and then with the uncommitted files of this attempt. The last row is read from the p1db bench's 0.1 V record by the bench's own step fits.

## Cause

The p1db bench scales its input from the small-signal gain at each control level and stops the 0.1 V record after the 0.8 Vppd step. At the low-gain end S1 limits first, at an output near 690 mVppd that its tail current sets. S2 and S3 then run above their small-signal gain, because the NMOS follower load on one side turns off over part of the cycle, and their large-signal gain follows their small-signal gain. The lighter degeneration raised the small-signal gain of S2 and S3 at 0.1 V by about 5% each and their large-signal gain at the last step by 2 to 3% each, so the output at the last step rose to 721 mVppd and compressed by less than 1 dB.

A copy of the p1db deck at ff_hot with only the 0.1 V level and S1's and S2's outputs saved, run on a copy of the extraction with the resistors substituted (not kept), gave these outputs at the last step:

| Degeneration | S1 output | S2 output | Output |
|---|---|---|---|
| 2.84u in every stage | 695.5 mVppd | 695.7 mVppd | 689.0 mVppd |
| 2.3u in every stage | 690.7 mVppd | 713.8 mVppd | 721.2 mVppd |

The same deck with 2.84u kept in S3 alone gave 1.20 dB of compression at the last step, and with 2.84u kept in S1 alone 0.99 dB.

## Fix

S2 and S3 keep 2.84u, and S1 alone takes the whole repair with 1.3u (203 ohm at tt). Because S1's output at the low-gain end is set by its tail current, its higher gain only lowers the input at which it limits. Copies of the p1db, gain and ac decks on the substituted extraction (the gain deck at ss_bcs_lv_hot, the ac deck at ss_cold) gave, with S2 and S3 at 2.84u and the 26u by 30.5u capacitors:

| S1 resistor | Compression at the last step, ff_hot | Maximum gain, ss_bcs_lv_hot | Bandwidth, ss_cold |
|---|---|---|---|
| 1.6u | 1.33 dB | 16.250 dB | 322.19 MHz |
| 1.3u | 1.33 dB | 16.448 dB | 318.60 MHz |
| 1.0u | 1.29 dB | 16.652 dB | 315.73 MHz |

doc/notes/vga_core-gain-fast-passives.md gives the drawn result.
