# Control-step settling

The control_step bench (benches/control_step.sp, benches/control_step_post.py, python/vga_measure/control_step.py) times the gain's settling after a step of vctrl on the analog top. The offset loop is released (fast = 0) and en is high. The top is driven through 50 ohm per side, loaded with 200 fF per side, and a 10 mVppd differential 25 MHz tone runs through every record.

Each step has a transient of its own, which starts from the DC operating point at the level it steps from, so the generator, the servos and the offset loop are settled at the edge. The same deck runs an ac analysis at 25 MHz at each level, and each step is judged against that small-signal gain at its target level. The ac drive sits in series with the tone sources at 0 V DC, so it does nothing in the transients.

## Measurement

| Item | Choice |
|---|---|
| steps | 0.1 to 0.5, 0.5 to 0.9, 0.9 to 0.5, 0.5 to 0.1, 0.1 to 0.9 and 0.9 to 0.1 V at 1.2 V, scaled with vdd, with a 2 ns edge through 1 kohm |
| record | 3 us a step, the edge at 0.2 us |
| time step | at most 2 ns, 20 points a period of the tone |
| settled gain | v(outp,outn)/v(inp,inn) from an ac analysis at 25 MHz at 0.1, 0.5 and 0.9 V |
| gain | one-period sine fits of input and output, windows 20 ns apart |
| start check | the window that ends at the edge within 0.1 dB of the settled gain at the starting level |
| step_XX_YY_us | start of the earliest window from which every window stays within 0.5 dB of the settled gain at the target level, less the edge |
| time_us | the slowest of the six steps |

The post script fails the run, and prints no figure, when any step misses one of these checks:

- the record starts within 0.1 dB of the settled gain at its starting level, which shows that the operating point holds
- the gain is within 0.5 dB of the settled gain at the target level at the end of the record and has been within it for the last 0.3 us at least
- the control sits within 10 mV of its levels before the edge and at the end, and passes midway between them within one period of the edge
- the settled gains move by at least 1 dB in the direction of the control

With 2.8 us after the edge, the bench therefore reads settling times up to 2.5 us. The log gives each step's start error, its largest error and its error at the end of the record.

## Figures

These come from the `.ci/run` of d044bf4 on a clean clone, with the generator's standing output current and the core's lighter S1 degeneration (doc/notes/vga_ctrl-top-of-range-and-short-restart.md, doc/notes/vga_core-gain-fast-passives.md), extracted core with the generator, the offset loop and the bias on their schematics with estimated wire loads.

| Corner | 0.1 to 0.5 V | 0.5 to 0.9 V | 0.9 to 0.5 V | 0.5 to 0.1 V | 0.1 to 0.9 V | 0.9 to 0.1 V | time_us |
|---|---|---|---|---|---|---|---|
| tt | 0.58 us | 0.80 us | 0.40 us | 0.58 us | 0.94 us | 0.54 us | 0.94 us |
| ss_cold | 0.68 us | 0.86 us | 0.70 us | 1.12 us | 0.98 us | 1.24 us | 1.24 us |
| ss_hot | 0.58 us | 1.06 us | 0.82 us | 0.66 us | 1.22 us | 0.96 us | 1.22 us |
| ff_cold | 0.52 us | 0.64 us | 0.36 us | 0.56 us | 0.74 us | 0.62 us | 0.74 us |
| ff_hot | 0.62 us | 0.74 us | 0.38 us | 0.68 us | 0.86 us | 0.74 us | 0.86 us |

The control_step row (at most 1.35 us) is met at every corner. The aim of 0.5 us is missed, the slowest step being 0.9 to 0.1 V at ss_cold.

Before the generator's repair, on commit 277c5ff with the same bench (`signoff sim signoff/vga.toml control_step --corner CORNER --samples 0`), the slowest steps were 1.54 us at tt, 1.60 us at ss_cold, 1.94 us at ss_hot and 1.28 us at ff_cold and ff_hot, all of them steps up to 0.9 V, and each run took 235 to 261 s of CPU. Every start check held within 0.05 dB.

## Steps to maximum gain before the repair

On commit 277c5ff steps up to 0.9 V were the slowest at every corner. At 0.9 V, the generator's knee, the NMOS loads carry almost no current, and the gain approaches its settled value on a slow tail. At ss_hot the 0.1 to 0.9 V record is still 0.28 dB below the settled gain 2.8 us after the edge, and it closes by about 0.02 dB every 0.1 us, so the 0.5 dB band is reached late. The same step's record ends 0.22 dB below at tt, 0.24 dB at ss_cold, 0.18 dB at ff_cold and 0.08 dB at ff_hot. Two more records at ss_hot, made with the bench's deck cut down to them on commit 277c5ff and not kept, show that the tail runs into the ac gain. A 0.1 to 0.9 V step with 8 us after the edge read the same 1.94 us and ended 0.06 dB below the settled gain, still closing, and a record held at 0.9 V for 4 us stayed 0.02 dB below it throughout. Steps down from 0.9 V are faster, but at ss_cold the 0.9 to 0.1 V step undershoots by 1.5 dB and comes back into the band only at 1.32 us.

## Earlier bench

Up to commit 7f32d84 the bench ran one 12.3 us record through 0.1, 0.5, 0.9, 0.5, 0.1, 0.9 and 0.1 V, 2 us a level, and judged each step against the gain at the end of its own segment. In the records above, the gain 2 us after a step up to 0.9 V is still 0.16 dB (ff_hot) to 0.49 dB (ss_hot) short of the settled gain, so the steps up to 0.9 V were judged against a point on their own tail, and the steps down from 0.9 V started from an unsettled level. That bench read 0.98 to 1.32 us for the slowest step over the five corners (the whole `.ci/run` of 36f86b2, extracted core), and 1.32 us at ss_hot on 7f32d84 with the command above, where it took 146 s of CPU, run alone, against 256 s now. The six records now hold 18 us of transient against 12.3 us, all of it at the 2 ns limit.
