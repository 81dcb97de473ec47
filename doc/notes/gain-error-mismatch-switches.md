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

## Generator or cells

The law bench (benches/law.py, the generator driving one unit cell) was run with its own ten fixed-seed samples at tt, and again in a copy with two more unit cells on the same vcn and vcp (`signoff sim signoff/vga.toml law --corner tt --samples 10`, commit 5f2ae3c, schematic). Its draws are not the gain bench's, because it holds other devices.

| Figure | Nominal | Ten samples |
|---|---|---|
| one cell's best-fit error | 0.047 dB | 0.06 to 0.59 dB |
| one cell's span | 7.84 dB | 7.26 to 8.46 dB |
| vcn at vctrl 0.5 V, from nominal | 0 | -13.8 to +8.8 mV, about 6.6 mV rms |
| vcm, from nominal | 0 | -8.2 to +4.3 mV |

In every sample the three cells bent the same way. In the worst sample the three cells gave 0.59, 0.55 and 0.32 dB of error, with the slope over the top 0.08 V at 16.9, 16.3 and 13.6 dB/V against 9.7 dB/V nominal. The error under mismatch is therefore mostly the generator's, which all three stages share, and not the cells' own spread, which the parallel cells of S2 and S3 average. In that sample the cell's gain sat 0.9 dB low over most of the range and only 0.28 dB low at the top, where the NMOS loads are nearly off. A constant error in the NMOS-load current gives exactly that, so the law is bent at its top end.

Setting mm_ok=0 on single devices of vga_ctrl, to find which of them carries the error, did not work. It changes the draws of every other device, so each such run is a new draw rather than the same sample with one device matched. The vcn spread is about twice what the replica load, the vcn amplifier's pair and the output mirror give together by hand (about 2.5 mV from the kit's mismatch coefficients), so another contributor is still unidentified. The bias block's own mismatch moves every current together and shows up in vcn and vcm without bending the law, so vcn alone is not the right measure. That contributor must be found and sized before the row can be met.
