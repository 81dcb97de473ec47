# Wake benches with an input offset, and ready after the wake time

## Input offset

Both inputs used to sit at 0.65 V, and the nominal circuit is symmetric, so the output offset met its 20 mV from the first window at every corner and the offset loop was only tested in the mismatch samples. The wake and restart decks now put a differential DC offset of 10 mV on the input, inp 5 mV above 0.65 V and inn 5 mV below, through the 50 ohm sources, with the 10 mVppd tone on top. The offset loop must remove it within the same wake time.

The deck sets the offset with `.param offset_mv=10`. A row's `at` value of offset_mv overrides it, because signoff writes its parameters again after the deck's own lines and ngspice takes the last definition. This was tried on a plain ngspice deck first and is seen in every run: the post script fits the input's DC over the last period of the record and prints input_offset_mv, which reads 10 in the wake rows' runs and -10 in the wake_offset_negative run. The locked wake, wake_mismatch and wake_restart rows therefore run +10 mV, and wake_offset_negative runs -10 mV at ss_cold and vctrl 0.1 V.

Note that at vctrl 0.1 V the gain is -5.5 to -7.3 dB, so 10 mV at the input gives only 4.3 to 5.3 mV at the output before the loop acts, inside the 20 mV tolerance. The offset half of the criterion binds in the upper part of the control range, where the final gains at vctrl 0.9 V (16.5 to 19.5 dB) would give 67 to 94 mV without the loop. The final offsets at 0.1 V (0.26 to 0.50 mV, of the input's sign) show that the loop works there too.

## ready after the wake time

The wake and restart decks write ready and the supply into their records. The post script (benches/wake_post.py, with ready_rise and ready_after_wake in python/vga_measure/wake.py) takes ready's rise through vdd/2 after the last enable edge. ready must be low at that edge, rise exactly once and stay high to the end of the record, or the run fails. It prints:

| Figure | Meaning |
|---|---|
| time_us | enable to gain within 0.5 dB of final and output offset within 20 mV |
| ready_us | enable to ready's rise |
| ready_after_wake_us | ready_us less time_us, negative when ready rises before the amplifier has settled |

signoff runs a bench once for each corner, `at` combination and sample, so a row with the same bench, `at` and samples as a wake row reads that row's runs. The spec table of a run at tt shows wake and ready_after_wake read from the one run at vctrl 0.1 V. The new rows add no runs except that of the other sign.

| Row | Figure | Limit | Runs |
|---|---|---|---|
| wake_offset_negative | wake.time_us | at most 2 us | ss_cold, vctrl 0.1 V, offset_mv -10 |
| ready_after_wake | wake.ready_after_wake_us | at least 0 us | the wake row's: every corner, vctrl 0.1, 0.5 and 0.9 V |
| ready_after_wake_mismatch | wake.ready_after_wake_us | at least 0 us | the wake_mismatch row's: tt, ten samples, vctrl 0.1 and 0.9 V |
| ready_after_restart | restart.ready_after_wake_us | at least 0 us | the wake_restart row's: ss_cold, vctrl 0.5 V |

A wake slowed to 1.9 us at ss_cold while ready rises at 1.83 us must fail ready_after_wake. The test on that record reads the wake at 1.88 us, because the window from 1.88 us holds only a quarter period of the old gain, and the margin at -0.05 us.

## Figures

The runs are `signoff sim signoff/vga.toml wake --corner CORNER --at vctrl=LEVEL --samples 0` and the restart bench at ss_cold on commit 1246621, extracted core with the schematic generator, offset loop and bias. Each corner at vctrl 0.1 V was also run with `--at offset_mv=-10`.

| Corner | vctrl | Wake, +10 mV | Wake, -10 mV | ready after enable | ready after the wake |
|---|---|---|---|---|---|
| tt | 0.1 V | 1.12 us | 1.12 us | 2.008 us | 0.888 us |
| ss_cold | 0.1 V | 1.60 us | 1.60 us | 2.087 us | 0.487 us |
| ss_hot | 0.1 V | 1.48 us | 1.48 us | 2.066 us | 0.586 us |
| ff_cold | 0.1 V | 0.60 us | 0.60 us | 1.987 us | 1.387 us |
| ff_hot | 0.1 V | 0.72 us | 0.72 us | 1.968 us | 1.248 us |
| tt | 0.5 V | 0.96 us | | 2.008 us | 1.048 us |
| ss_cold | 0.5 V | 1.04 us | | 2.088 us | 1.048 us |
| ss_hot | 0.5 V | 1.32 us | | 2.066 us | 0.746 us |
| ff_cold | 0.5 V | 0.68 us | | 1.988 us | 1.308 us |
| ff_hot | 0.5 V | 0.88 us | | 1.967 us | 1.087 us |
| tt | 0.9 V | 1.20 us | | 2.006 us | 0.806 us |
| ss_cold | 0.9 V | 1.56 us | | 2.087 us | 0.527 us |
| ss_hot | 0.9 V | 1.48 us | | 2.066 us | 0.586 us |
| ff_cold | 0.9 V | 1.08 us | | 1.986 us | 0.906 us |
| ff_hot | 0.9 V | 1.00 us | | 1.968 us | 0.968 us |
| restart, ss_cold | 0.5 V | 1.04 us | | 2.088 us | 1.048 us |

Under the fixed-seed mismatch run at tt (`--corner tt --at vctrl=0.1,0.9 --samples 10`, same commit, 88 s a record) the wake takes 1.04 to 1.20 us at vctrl 0.1 V and 0.80 to 1.32 us at 0.9 V, the longest in sample 1 at 0.9 V, where ready follows 0.687 us later, the smallest margin of the twenty samples. The final output offset lies between -0.99 and 5.82 mV.

The restart figures count from the second enable edge. ready rises 1.97 to 2.09 us after enable, not at the 1.8 us of the count alone, because the count starts only when the bias start-up detector is high. The smallest margin is 0.487 us, at ss_cold and vctrl 0.1 V.

The bench's tone, clock and steps, and their CPU cost (about 90 s a wake record, 126 s a restart record), are in doc/notes/ci-duration.md.
