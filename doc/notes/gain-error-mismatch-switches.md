# Gain error under mismatch after the enable switches

Adding the core's enable switches changed the fixed-seed mismatch draws, because every added device takes its own draw. With the new draws the best-fit gain error of sample 7 at tt is 1.13 dB, above the 1 dB limit of gain_error_mismatch, with a span of 24.6 dB and a maximum gain of 17.6 dB. The other nine samples stay between 0.03 and 0.73 dB. The figures come from the whole `.ci/run` on a clean clone of commit 36f86b2, on the extracted core.

| Run | Worst best-fit error under mismatch | Files |
|---|---|---|
| knee devices at 72 um2 | 0.97 dB | 4c19f4e, schematic |
| sinks and reference pair at 144 um2 | 1.01 dB | not committed, schematic |
| replica load at half a cell behind a mirror of eight, larger amplifier pairs | 0.79 dB | fd1c666, schematic |
| S1 servo and drawn core | 0.977 dB | aa993be, extracted core |
| enable switches, new draws | 1.13 dB (sample 7) | 36f86b2, extracted core |

The earlier rows are from doc/notes/vga_ctrl-mismatch-scale.md and the README of those commits. The error has been near the limit in every draw since the knee was sized, so the margin is a property of the design and not of one draw. The worst samples so far were scale errors from a few mV of offset between the cells' NMOS loads and the replica load (doc/notes/vga_ctrl-mismatch-scale.md). Sample 7 has not been taken apart yet. The row stays in signoff/pending until the generator's scale error is reduced.
