# CI duration and the transient benches' time steps

The CI run of commit bfe6d91 did not finish within its 120 minutes. signoff/vga.toml alone took about 6,600 s of spec stage and 608 s of planted fault on 8 cores, so signoff/vga_core.toml was stopped in its first checks. The 35 wake-up records took 32,100 s of CPU between them and the five control-step records 5,800 s (the whole run of 36f86b2 on a clean clone, extracted core).

The cause was the transient benches' largest time step. The wake, restart and function decks allowed at most 100 ps, p1db 50 ps and control_step 200 ps, which is 200 points or more a period of their 50 MHz and 25 MHz tones. The sine fits need far fewer, so almost all of those points were spent on nothing that a figure reads.

The largest step is now a twentieth of the tone's period or less (1 ns for wake, restart and function, 2 ns for control_step and 200 ps for p1db, whose harmonics it keeps). Each bench was run once at its worst corner with the old and the new step, with `signoff sim signoff/vga.toml BENCH --corner CORNER --samples 0` on commit bfe6d91 and the step edited in a copy (extracted core).

| Bench | Corner | Old step, time | New step, time | Old figure | New figure |
|---|---|---|---|---|---|
| wake | ss_cold, vctrl 0.1 V | 100 ps, 769 s | 1 ns, 166 s | 1.62 us | 1.62 us |
| control_step | ss_hot | 200 ps, 1127 s | 2 ns, 135 s | 1.32 us | 1.32 us |
| function | ss_hot | 100 ps, 499 s | 1 ns, 151 s | 16.30 dB | 16.30 dB |
| p1db | ss_cold | 50 ps, 493 s | 200 ps, 119 s | 485.3 mVppd | 485.2 mVppd |

The old times of control_step, function and p1db are from the 36f86b2 run, with seven other runs beside each. The wake run's final gain (-7.21 dB), offset and drift over the last 0.5 us were also the same, and every step of the control_step record settled at the same time. A relative tolerance of 1e-3 instead of 1e-4 saved only a further 10% on the wake run, so the tolerance stays.

The gain bench's operating points at ff_cold go through dynamic and true gmin stepping before source stepping succeeds, 18 s a point. Going straight to source stepping cut that run from 754 to 228 s with the same figures, but at tt it doubled the run and moved the gain at vctrl 0.9 V by 0.03 dB, so the bench keeps ngspice's default order.

With these steps the whole `.ci/run` of 6376b24 on a clean clone took 56 minutes (spec stage 2617 s, with other simulations running beside it). The planted fault on S1's servo then took 700 s, because its span row reran the gain sweep at all five corners, ff_cold alone for about 1000 s. It is now caught by the tail headroom row, one headroom run at ss_cold. The whole `.ci/run` of 4e2bc49, which adds the model, im3, law, flow and sequencer-around-the-model benches and two more planted faults, took 3177 s (spec stage 2797 s, faults 328 s) on 8 cores. That is still over the 30 minutes aimed at, and on a machine of 2 cores it would not finish within CI's 120 minutes.

## Clock, tones and steps of the whole-macro benches

Most of the wake record's steps went to the clock, not to the tone. A pulse clock with 100 ps edges puts four breakpoints into every 20 ns period, and after each breakpoint ngspice cuts the step to a tenth of the edge and grows it again, so the wake record at ss_cold held 8,493 points, 3,185 of them shorter than 100 ps. The wake, restart and function decks now take the clock from a smooth source, a tanh of a 50 MHz sine with edges of about 1.5 ns through 50 ohm, which sets no breakpoints. clk drives only the sequencer's input bridge, whose single threshold at vdd/2 gives the sequencer the same 50 MHz edges. With it ngspice warns once, at the first step (1 ps), that the sequencer's first output was scheduled 2 fs late. The sequence does not move: ready rises 2.0651 us after enable in the function record at ss_hot with either clock.

With the clock out of the way, the truncation error on the tone holds the step near a twentieth of its period (a trial of the new wake deck with a 25 MHz tone, not kept, took steps near 1.9 ns at ss_cold, 2,523 points and 126 s). The tone is therefore chosen for the resolution that each figure needs, and the step follows from it.

| Bench | Tone | Largest step | Resolution | Why |
|---|---|---|---|---|
| wake, restart | 12.5 MHz | 4 ns | 40 ns | the wake time is read from one-period windows stepping by half a period; 40 ns is 2% of the 2 us limit and under a tenth of the smallest margin of ready. 4 ns keeps two points or more in every half period of the clock, which the sequencer's input bridge must see |
| function | 25 MHz | 2 ns | not timed | the figure is an absolute gain, so the tone must lie in the band: more than a decade above the released offset loop's corner (2 MHz at most) and a decade below the upper corner, where each takes less than 0.03 dB. 12.5 MHz would lose up to 0.11 dB to the high-pass. 20 points a period keep the absolute gain |
| control_step | 25 MHz | 2 ns | 20 ns | unchanged, see below |

The record lengths stay. The wake record ends at 4 us because at ss_cold and vctrl 0.1 V the gain rings until about 3.5 us, and the restart record runs as long after its second enable. Every segment of control_step lasts 2 us because the gain at maximum control still moves by 0.076 and 0.096 dB over a segment's last 0.25 us at ss_hot, against the 0.1 dB allowed.

control_step has no clock, and all of its 6,240 points sat at the 2 ns limit. A trial with a 4 ns limit, not kept, took 3,924 points but the same 155 s, so the time a point grew with the step, and it gave the same six settling times. A lower tone would coarsen the 20 ns resolution while the row's margin is 30 ns (1.32 us against 1.35 us), so the bench is unchanged. The bench now runs one record a step from a settled level (doc/notes/control-step-settling.md).

Each bench was run at its worst corner before and after, with `signoff sim signoff/vga.toml BENCH --corner CORNER` (wake with `--at vctrl=0.1 --samples 0`), extracted core and schematic generator, offset loop and bias. "Before" is commit d3926c2 and "after" commit 1246621, which also adds the wake decks' 10 mV input offset (doc/notes/wake-offset-and-ready.md). CPU is the user time of the whole `signoff sim` run on this machine of 8 cores, shared with other simulations, so the times compare with each other rather than with a CI run.

| Bench | Corner | Before | After | Figure before | Figure after |
|---|---|---|---|---|---|
| wake | ss_cold, vctrl 0.1 V | 50 MHz, 1 ns, 8,493 points, 230 s | 12.5 MHz, 4 ns, 1,685 points, 94 s | 1.61 us | 1.60 us |
| wake, other sign | ss_cold, vctrl 0.1 V | | 12.5 MHz, 4 ns, 88 s | | 1.60 us |
| restart | ss_cold, vctrl 0.5 V | 50 MHz, 1 ns, 276 s | 12.5 MHz, 4 ns, 126 s | 1.06 us | 1.04 us |
| function | ss_hot | 50 MHz, 1 ns, 6,129 points, 207 s | 25 MHz, 2 ns, 99 s | 16.299 dB | 16.297 dB |
| control_step | ss_hot | 25 MHz, 2 ns, 6,240 points, 158 s | unchanged | 1.32 us | 1.32 us |

The other wake records at vctrl 0.1 V took 72 to 87 s each, and the ten records at vctrl 0.5 and 0.9 V at the five corners 908 s together, 91 s each.

The wake time at ss_cold moved by 10 ns, less than the new resolution. The final gain there reads -7.307 dB at 12.5 MHz, -7.288 dB in the 25 MHz trial and -7.211 dB at 50 MHz before. The two lower tones, both with the input offset and about 20 points a period, differ by 0.019 dB. The 50 MHz record had no input offset, so its 0.077 dB holds both the tone and the offset, and at the low-gain end the response rises towards its peak above the band. The wake criterion compares every window with the last one of its own record, so neither enters the wake time.

The function record was run at every corner after the change (commit 1246621, 96 s a record): 17.971 dB at tt, 16.497 dB at ss_cold, 16.297 dB at ss_hot, 19.363 dB at ff_cold and 17.446 dB at ff_hot. At ff_hot the last window of the wake record before the change, at vctrl 0.9 V with a 50 MHz tone and no input offset, read 17.434 dB, within 0.012 dB of the function figure at 25 MHz.

One figure moved by more than its resolution. At ff_hot and vctrl 0.9 V the wake time reads 1.00 us against 0.91 us before (`--at vctrl=0.9`, same commits). In both records the gain stays within 0.05 dB of the -0.5 dB bound for about 0.1 us (0.84 to 1.0 us after enable at 50 MHz, 0.92 to 1.0 us at 12.5 MHz), so small changes move the crossing. The lower tone adds one of them. While fast is high, the offset loop's corner near 8 MHz takes 0.4 to 0.6 dB more from 12.5 MHz than from 50 MHz, and the difference fades within 0.15 us of fast falling, about 0.81 us after enable (ready at 1.97 us less 58 cycles). From 0.96 us on, the two records agree within 0.03 dB. The fast-mode high-pass can only lengthen a wake time read at 12.5 MHz, and ready still rises 0.97 us after the wake time there. Note also that a wake time read from one-period windows can fall short of the settling by up to half a period, now 40 ns against 10 ns before.

The 35 wake records, the restart record and the new record of the other sign come to about 37 times 90 s on this machine, where a wake record took 230 s (ss_cold, vctrl 0.1 V) to 344 s (ff_hot, vctrl 0.9 V) before.

## Every bench before and after

The node sets, the 1 Tohm shunt and KLU came after the tones and steps above (doc/notes/operating-points.md). KLU, ngspice's other sparse solver, halved the time of the large decks with the same figures: the gain sweep at tt gave the same 41 gains within 7e-6 dB in 23 s against 49 s, and the wake record at ss_cold and vctrl 0.1 V the same wake time, ready margin, final gain and offset in 53 s against 101 s (run folders of the whole run of 97933fd rerun with the solver changed). It failed in three places, which now select Sparse in their own decks: .noise gives no figure under it (the noise deck and the model bench's core deck), the supply-step transient stalled after the step, and the start-up bench's powered-down operating point failed at ss_cold. The stall was found in a clean-clone `.ci/run` of ef79a95, which was stopped, and the start-up failure in the `.ci/run` of d8fad12.

"Before" is the CPU time of one run at the named corner on commit d3926c2, measured with `signoff sim` on this machine with other simulations beside it, or the figure from the CI of 3fe8537 where no run was made here. "After" is each run's wall time inside the whole `.ci/run` of ca3c50d on a clean clone, where eight runs shared the eight cores, so it is close to the run's CPU time. Several benches changed what they do: the ac bench sweeps three control levels, the p1db bench records three levels at 10 MHz, the stability bench breaks eight loops at three levels instead of five loops, and the wake and restart records carry an input offset and ready.

| Bench | Runs in CI | Before, one run | After, mean of the runs (largest) |
|---|---|---|---|
| wake | 36 | 230 s (ss_cold, 0.1 V); about 460 s on average in the CI of 3fe8537 | 68 s (92 s) |
| stability | 5 | not measured; the new bench took 1068 s at ff_cold before the node sets | 147 s (241 s) |
| control_step | 5 | 158 s (ss_hot) | 128 s (131 s) |
| p1db | 5 | 158 s (ss_cold, one level) | 104 s (111 s), three levels |
| gain | 15 | 314 s (tt), 1011 s (ff_cold) | 30 s (52 s) |
| model | 5 | 106 s (tt) | 74 s (93 s) |
| function | 5 | 207 s (ss_hot) | 69 s (74 s) |
| startup | 5 | 307 s in the CI of 3fe8537 (ss_cold); its operating point failed here without the transient fallback | 68 s (71 s), 2 us record on Sparse |
| supply_step | 5 | new | 67 s (73 s), on Sparse |
| im3 | 5 | 33 s (tt) | 23 s (27 s) |
| restart | 1 | 276 s (ss_cold) | 88 s |
| power | 1 | 130 s (tt) | 86 s |
| flow | 1 | 57 s | 56 s |
| headroom | 5 | 30 s (ss_cold) | 8 s (10 s) |
| sequencer | 1 | 38 s | 29 s |
| ac | 5 | 17 s (ss_cold, one level) | 6 s (11 s), three levels |
| noise | 5 | 18 s (tt) | 4 s (6 s) |
| pd | 1 | 38 s (ff_hot) | 18 s |
| law | 5 | 10 s (tt) | 2 s (3 s) |

The runs of signoff/vga.toml now take 6,660 s in all, against about 30,600 s of decks alone in the CI of 3fe8537. The whole `.ci/run` of ca3c50d took 1,133 s (18.9 minutes) on 8 cores: spec stage 871 s, planted faults 230 s (the model bench at five corners for fault_circuit_model is most of it), and signoff/vga_core.toml about 90 s, with pytest, the sequencer and model builds and the layout in the rest. On a machine of 2 cores the same runs would take about an hour, within CI's two hours.

The stability bench is the longest single run (241 s at tt), because at tt and the hot corners its 46 operating points still fall back to dynamic gmin stepping.

## Settled-gain benches

The wake and restart benches now run a second, short deck for the settled gain, and control_step runs one transient a step from a settled level (doc/notes/wake-offset-and-ready.md, doc/notes/control-step-settling.md). In the `.ci/run` of d044bf4 on a clean clone, with eight runs at once on 8 cores, a wake run at ss_cold and vctrl 0.1 V took 89 s of wall time, the restart inside the fast window 115 s, the restart of a settled amplifier after a 10 ns pulse, whose record is 8 us long, 150 s, and control_step at ss_hot 229 s. The settled point's operating point starts from the enabled top's node sets and takes about 4 s. The spec stage took 1172 s and the whole run 1331 s, against 871 s and 1133 s in the run of ca3c50d.
