# vga_ctrl: slow settling at the top of the range and after a 10 ns en-low pulse

## What failed

The wake and restart benches judged the gain against the last window of their own 4 us record. At the top of the control range the gain was still creeping there, so a wake-up that ended 0.18 dB short of the settled gain read as settled. The benches now take the final gain from an operating point of the same circuit with en high and fast held low (doc/notes/wake-offset-and-ready.md), and a new restart case applies a 10 ns en-low pulse to a settled amplifier. Against the settled gain, on the files of commit a94ac2d (extracted core, schematic generator, offset loop and bias):

| Case | Corner | Wake-up | ready after the wake |
|---|---|---|---|
| vctrl 0.9 V, from power-down | ss_cold | 1.88 us, 0.18 dB short at the end of the record | 0.207 us |
| vctrl 0.1 V, 10 ns en-low pulse after 4 us of en | ss_cold | 2.04 us | -0.024 us |

The same vctrl 0.9 V case took about 2.1 us with a 50 MHz tone, and the control_step bench, judged the same way, read 1.54 to 1.94 us at tt and the slow corners (doc/notes/control-step-settling.md).

## Causes

At V_hi the converter's output current is zero, so the output mirror's gate (outc) sits near vss with almost no current in the diode. During wake-up the converter surges and charges the 1.1 pF of outc's gate to about 0.33 V. That charge then drains only through the diode's own subthreshold current, so the excess current falls as C n phi_t / t and the cells' NMOS loads follow it through the replica. At ss_cold vcn was still 163 mV above its operating point 2 us after en. Trials with ideal sources in a copy of the generator, outside the repository, separated the two slow nodes. A 100 nA standing current through the converter made aa settle within 1 us but left outc's tail, while 100 nA into outc with its mirrored copy taken back at the replica gave a wake-up of 1.28 us even with aa's slower tail left in.

A 10 ns en-low pulse let the power-down pulls reset vcn, outc, the offset loop and the bias, but the single 0.5u/0.5u pull-ups took g1 and g3 only to 0.78 V, and d2 stayed near 0.28 V. The generator then restarted from a state that no full power-down produces, and vcn, vcp and S1's trim swung together for about 1.5 us. Stronger pull-ups on g1 and g3 alone brought the restart to 1.56 us, and with d2's pull-down as well to 1.44 us (ideal-size trials, outside the repository).

## Fix

- About 52 nA at tt (36 nA at ss_cold) now flows from pbias into outc, and eight matched units take its mirrored copy back out of the replica load's source s3, both behind one enable switch. outc keeps a standing current, so its time constant falls to about 0.3 us, while the cells keep only the mirror's error of the copy. That error is about 8 to 15% of the copy, from the mirror's drain voltages at such low currents, and it stays positive at every corner, so the vcn loop stays in regulation at the top of the range. The output mirror runs at L=2u, which halves outc's gate area.
- The pull-ups on g1 and g3 are two stacked 4u/0.2u devices each, and the pull-down on d2 two stacked 1u/0.13u devices. They reset the converter within a 10 ns pulse and leak about 1.3 nA and 0.3 nA at ff_hot.

The residual standing current costs maximum gain. Against the previous generator, the small-signal gain at 12.5 MHz at vctrl 0.9 V falls by 0.20 dB at tt, 0.12 dB at ss_cold, 0.20 dB at ss_hot, 0.22 dB at ff_cold and 0.30 dB at ff_hot (operating points of the analog top outside the repository). The model's generator law carries the standing current as a floor, gen_floor, read from the generator's sweep at the top of the range (doc/notes/model.md).

## Figures after the fix

Runs of `signoff sim signoff/vga.toml BENCH --corner CORNER --samples 0` on the files of commit f59276a, extracted core with schematic generator, offset loop and bias:

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| wake at vctrl 0.1 V | 1.12 us | 1.64 us | 1.48 us | 0.84 us | 0.88 us |
| wake at vctrl 0.5 V | 0.96 us | 1.16 us | 1.28 us | 0.72 us | 0.84 us |
| wake at vctrl 0.9 V | 0.68 us | 1.24 us | 0.84 us | 0.64 us | 0.60 us |
| control_step, slowest step | 0.92 us | 1.24 us | 1.22 us | | |
| supply_step | 0.48 us | | 0.64 us | | |

At ss_cold the restart after the 10 ns pulse at vctrl 0.1 V takes 1.52 us, with ready 0.496 us later, and the restart inside the fast window at vctrl 0.5 V takes 1.16 us. The end of every wake record lies within 0.04 dB of the settled gain. The smallest phase margin is 51.61 degrees at ss_cold and 53.56 degrees at tt (stability bench, vcn loop at vctrl 0.1 V).

With the core's lighter S1 degeneration as well (doc/notes/vga_core-gain-fast-passives.md), the `.ci/run` of d044bf4 on a clean clone gives wake-up times of 0.60 to 1.64 us over every corner and level, the slowest at ss_cold and vctrl 0.1 V, and 1.28 us at ss_cold and vctrl 0.9 V. The restarts take 1.16 and 1.52 us, ready follows the wake-up by 0.45 us or more in every run, and the slowest control step takes 1.24 us.

The standing current also costs compression at maximum gain. The NMOS follower loads now carry a small current there, so on the low side of a large swing they turn on earlier than loads held fully off. The p1db row at maximum gain gives 418 mVppd at ss_cold and 478 to 561 mVppd at the other corners in that run, against 474 and 517 to 651 mVppd in the run of ca3c50d. This cause was inferred from the loads' operating point and was not isolated by a run of its own.
