# Compression and third harmonic at three control levels

The p1db bench measures the output 1 dB compression point and the third harmonic at 100 mVppd of output at vctrl 0.1, 0.5 and 0.9 V (scaled by vdd/1.2), in one deck. For each level it first runs a one-point AC analysis at 10 MHz for the small-signal gain, which scales the input so that each step of the record lands at a chosen output level. A transient then steps a 10 MHz tone through these output levels, given at the small-signal gain:

| Step | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|
| Output (mVppd) | 10 | 20 | 70 | 105 | 200 | 400 | 560 | 800 | 1100 |
| Settling periods | 1 | 1 | 1 | 1 | 2 | 3 | 3 | 3 | 3 |

Each step is fitted over the one period after its settling time, with an offset, a drift and the first seven harmonics on the simulator's own time points, at most 4.17 ns (24 points a period) apart. The 0.1 V level stops after the 800 mVppd step, where its input already swings 0.4 V a side. The post script checks that the fitted inputs rise in the ratios of the step list, so a deck and a post script that disagree fail.

| Figure | Meaning |
|---|---|
| out_mvppd | output 1 dB compression at 0.9 V, read by the p1db row |
| out_0p1_mvppd, out_0p5_mvppd | output 1 dB compression at 0.1 and 0.5 V |
| hd3_0p1_dbc, hd3_0p5_dbc, hd3_0p9_dbc | third harmonic against the fundamental at 100 mVppd of output |

The compression point is interpolated linearly in output between the two steps around the point where the gain has fallen 1 dB below the mean of the first two steps. The third harmonic is interpolated in dB of output between the two steps around 100 mVppd. The figures have no limit.

The tone sits 18 times above the highest lower corner (0.55 MHz at ff_cold, from the ac bench), and its third harmonic lies far inside the band at every level. The offset loop's high-pass costs 0.01 dB of gain at 10 MHz, the same at every step, so it cancels from the compression.

## Figures

The figures below come from `signoff sim signoff/vga.toml p1db --corner CORNER` on commit 8cab428, with the extracted core and the other blocks as schematics.

| Corner | 1 dB point, 0.1 V | 1 dB point, 0.5 V | 1 dB point, 0.9 V | HD3, 0.1 V | HD3, 0.5 V | HD3, 0.9 V |
|---|---|---|---|---|---|---|
| tt | 660.8 mVppd | 740.1 mVppd | 650.5 mVppd | -25.2 dBc | -36.0 dBc | -63.2 dBc |
| ss_cold | 363.9 mVppd | 510.0 mVppd | 473.5 mVppd | -22.6 dBc | -33.4 dBc | -57.6 dBc |
| ss_hot | 627.6 mVppd | 725.9 mVppd | 617.7 mVppd | -27.1 dBc | -38.4 dBc | -62.3 dBc |
| ff_cold | 669.7 mVppd | 769.2 mVppd | 627.5 mVppd | -23.4 dBc | -33.5 dBc | -60.6 dBc |
| ff_hot | 694.0 mVppd | 661.7 mVppd | 517.5 mVppd | -27.6 dBc | -38.8 dBc | -58.7 dBc |

doc/large_signal_vs_vctrl.png draws them against vctrl. It was made from the same run folders with `python3 scripts/plots.py --spec SPEC --only large_signal --run NAME`, where SPEC holds the five corners' folders under p1db/. `make plots` draws it from a whole run with the other plots.

Below maximum gain the gain first expands and then compresses, so the 1 dB point lies where the output saturates. At 0.1 V at tt the gain rises 5.3 dB above its small-signal value near 370 mVppd, and the output then holds near 660 mVppd. At ss_cold it saturates at 364 mVppd. The last step of the 0.1 V level compresses by 1.63 dB at ff_cold, the least of the five corners, and a corner whose record never reaches 1 dB fails the bench. The third harmonic at 100 mVppd of output is -22.6 to -27.6 dBc at 0.1 V and -33.4 to -38.8 dBc at 0.5 V, against -57.6 to -63.2 dBc at 0.9 V. An output of 200 mVppd at the low-gain end is therefore deep in this region.

## Slow gain drift at the low-gain end

At 0.1 V the gain moves for several hundred nanoseconds after the amplitude rises. With a 10 MHz tone switched on at once at 200 mVppd of output (at the small-signal gain, tt), the gain fell from 1.6 dB above its final value in the first period to within 0.05 dB of it after 500 ns, a time constant of about 130 ns. vcn, vcp, vcm, nbias and the offset loop's feedback stayed still in that record. S1's trim node moved by 0.3 V in 2 us, far too slowly to explain it. The large steps of the record therefore settle for three periods (300 ns) before their fitted period. The settled expansion also depends on the tone: with the same input it was 4.9 dB at 10 MHz and 4.4 dB at 20 MHz, so the figures hold for the 10 MHz tone.

## Cross-check

The record was checked once at tt against slower references on the same files (extracted core):

- a long record for each input level alone, 2 us of a steady 10 MHz tone with steps of at most 0.78 ns (128 points a period), linearized at 0.39 ns and read by an FFT of the last 1 us (ten periods, so the tone falls on a bin). The 1 dB point is interpolated between the two levels around it, and the small-signal gain is taken from a 10 mVppd level.
- the earlier p1db deck, a 1.08 us stepped 50 MHz tone with 200 ps steps at 0.9 V only (commit d3926c2).

The references' decks were made from the bench's run deck and were not kept in the repository. The third harmonic of the record is read at each reference's own output level, interpolated between the record's steps.

| Level | Figure | Record | 10 MHz reference | 50 MHz stepped deck |
|---|---|---|---|---|
| 0.1 V | 1 dB point | 660.8 mVppd | 662.5 mVppd | |
| 0.5 V | 1 dB point | 740.2 mVppd | 733.3 mVppd | |
| 0.9 V | 1 dB point | 650.5 mVppd | 656.9 mVppd | 679.4 mVppd |
| 0.1 V | HD3 at 94.0 mVppd | -26.1 dBc | -25.8 dBc | |
| 0.5 V | HD3 at 104.6 mVppd | -35.3 dBc | -34.9 dBc | |
| 0.9 V | HD3 at 119.3 mVppd | -60.4 dBc | -60.5 dBc | |

The record agrees with the 10 MHz references within 1.0% in compression and 0.5 dB in third harmonic. At 0.9 V the linear interpolation over the 3 dB step from 560 to 800 mVppd reads 1.0% low, on the safe side of the p1db row. At the step itself (800 mVppd) the record gave 1.158 dB of compression at 699.8 mVppd and the reference 1.162 dB at 699.6 mVppd. The 50 MHz deck reads 3.4% higher than the 10 MHz reference, and at ss_cold it gave 484.6 mVppd against the record's 473.5 mVppd, so the compression at maximum gain rises slightly with frequency. The p1db row holds with a wide margin either way.

## Cost

| Run | tt | ss_cold |
|---|---|---|
| earlier deck, 50 MHz, 0.9 V only (d3926c2) | 141.1 s | 157.7 s |
| this record, three levels, 24 points a period (8cab428) | 153.6 s | 171.8 s |
| the same with 32 points a period (e18bf78) | 176.6 s | 183.5 s |

The times are the user and system CPU seconds of `signoff sim`. The record with 32 points a period gave figures within 0.9% and 0.6 dB of these at every corner. A first version with three more steps (140 mVppd, 280 mVppd and 1.6 Vppd, with the 0.1 V level run up to 1.1 Vppd) took 224.9 s at tt and gave the same figures within 0.6 mVppd and 0.07 dB. The large steps cost most, because their settling is set by the drift and their clipped waveforms take up to 79 time points a period, against 29 for a small step (0.1 V at tt). The record holds 3150 time points in all at tt, against 5475 in the earlier deck, but each costs more Newton iterations. The 10 MHz references took 1012 s together.
