# Wake benches with an input offset, and ready after the wake time

## The bench

The wake and restart rows run one command bench, benches/wake.py, on the whole macro with the sequencer in d_cosim. It runs two decks of the same circuit, each in its own ngspice process, because the sequencer's Icarus image runs only once in a process:

| Deck | What it gives |
|---|---|
| settled point | the operating point with en high and fast held low by a 1 mohm resistor on the macro's fast net, and the small-signal gain v(outp,outn)/v(inp,inn) at the tone. This is the final gain |
| record | the transient from power-down, or with an en-low pulse, with the resistor open |

The two decks differ only in the en source and that resistor's value, so a mismatch sample draws the same devices in both. In two mismatch samples at tt and vctrl 0.5 V the settled gains were 5.558 and 6.459 dB and the record's ends lay 0.013 and 0.015 dB from them, as in the nominal run (`signoff sim signoff/vga.toml wake --corner tt --samples 2 --at vctrl=0.5` on the files of commit f59276a). The post script (benches/wake_post.py, with python/vga_measure/wake.py) reads the last rising edge of en from the record and judges every window against the settled gain. The last window must already lie within 0.5 dB of it and its offset within 20 mV, or the run fails, and end_error_db prints how far the record's end lies from the settled gain. The restart rows set the first enable time and the pulse length with the parameters enable_us and low_ns (0.3 us and 100 ns unless a row gives them).

The wake time was once judged against the record's own last window, with a check that the gain moved by less than 0.1 dB over the last 0.5 us. At the top of the control range the gain crept more slowly than that, so the figures below, which come from that measurement, read short there (doc/notes/vga_ctrl-top-of-range-and-short-restart.md).

## Input offset

Both inputs used to sit at 0.65 V, and the nominal circuit is symmetric, so the output offset met its 20 mV from the first window at every corner and the offset loop was only tested in the mismatch samples. The wake and restart decks put a differential DC offset of 10 mV on the input, inp 5 mV above 0.65 V and inn 5 mV below, through the 50 ohm sources, with the 10 mVppd tone on top. The offset loop must remove it within the same wake time.

The bench takes the offset from the row's offset_mv, 10 mV unless a row gives another. The post script fits the input's DC over the last period of the record and prints input_offset_mv, which reads 10 in the wake rows' runs and -10 in the wake_offset_negative run. The locked wake, wake_mismatch and wake_restart rows therefore run +10 mV, and wake_offset_negative runs -10 mV at ss_cold and vctrl 0.1 V.

Note that at vctrl 0.1 V the gain is -5.5 to -7.3 dB, so 10 mV at the input gives only 4.3 to 5.3 mV at the output before the loop acts, inside the 20 mV tolerance. The offset half of the criterion binds in the upper part of the control range, where the final gains at vctrl 0.9 V (16.5 to 19.5 dB) would give 67 to 94 mV without the loop. The final offsets at 0.1 V (0.26 to 0.50 mV, of the input's sign) show that the loop works there too.

## ready after the wake time

The records hold ready, en and the supply. The post script takes ready's rise through vdd/2 after the last enable edge. ready must be low at that edge, rise exactly once and stay high to the end of the record, or the run fails. It prints:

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
