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
