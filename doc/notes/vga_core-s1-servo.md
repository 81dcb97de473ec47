# vga_core: S1's common-mode servo on its first runs

S1 trims 40% of its PMOS current with a five-transistor servo that compares its R_D tap with vcm. Two faults showed on the first runs, both on the schematic with the circuit of commit 18addb3 and its predecessor.

The first cut gave 13.9 dB of maximum gain and 1.55 dB of best-fit error at tt (`signoff sim signoff/vga.toml gain --corner tt --samples 0`). The servo's hold-off PMOS had its gate on enb instead of en, so it pulled the trim gates to vdd while the amplifier was enabled, and S1's outputs sat 200 mV below vcm at maximum gain. The gate is now en.

With that fixed, S1's common mode sat 67 to 115 mV above vcm at ff_hot while the other corners held within 10 mV (an operating-point deck of the analog top at vctrl 0.1, 0.5 and 0.9 V, not kept in the repository). The 2u/4u PMOS mirror needed 0.62 V of VSG for 2.4 uA there, so the diode sat at 0.70 V and the input device on that side, with its gate near 1 V, had 15 mV of drain-source voltage. The mirror is now 8u/2u, near weak inversion, and at every corner S1's tap sits 2 to 9 mV below vcm over the control range.

That residual comes from the output-side input device, which runs at about 0.11 V of drain-source voltage at ff_hot. Inputs in moderate inversion (4u/4u) would give it more room, but they changed the best-fit error by under 0.05 dB at ss_cold and ff_hot in the same gain sweep, so the inputs stayed in weak inversion. The input common mode no longer moves the law: the gain sweep at 0.60 and 0.70 V gave the same span and error within 0.1 dB at ss_cold and ff_hot (an AC sweep of the analog top with the schematic core and the generator of commit 18addb3, not kept in the repository). It was not repeated on the final files.

## Matching and margin on the drawn core

With the generator's knee sized for matching, the worst of the ten mismatch samples at tt gave 1.02 dB of best-fit error on the extracted core (`signoff sim signoff/vga.toml gain --corner tt`, files of commit e4de1fb), against the limit of 1 dB. The servo's offset moves S1's common mode against the replica, and every mV of it moves S1's NMOS-load current by about 3%, so the inputs went to 16u/4u, four times the area. The worst sample then gave 0.945 dB with a 16u/4u mirror as well (same command, commit 34628b1). The draws are not the same draws as before, because devices changed.

The larger inputs left S1's loop with 45.8 degrees at maximum gain at tt and ff_cold on the extracted core (`signoff sim signoff/vga.toml stability`), and a 16u/4u mirror gave the same. Halving the servo's tail current to 2 uA halves its crossing against the poles of the S1 output and the mirror, and gave 62.9 degrees at ff_cold, with every loop at 50.5 degrees or more at every corner (commit 30d902a). The mirror went back to 8u/2u, because the larger one did not help the margin.

With the tail at 3 uA (doc/notes/vga_core-s1-servo-wake.md) the worst sample gave 0.977 dB (`signoff sim signoff/vga.toml gain --corner tt`, commit aa993be), within the limit but above the 0.7 dB target.

## The operating-point deck as a make target

`make s1-servo` runs benches/records/s1_servo.sp at tt, ss_cold, ss_hot, ff_cold and ff_hot. The deck solves the enabled analog top's operating point, from the node sets of benches/nodesets.inc, at vctrl 0.1, 0.5 and 0.9 V (scaled by vdd/1.2), with the input at 0.65 V through 50 ohm a side and 200 fF on each output, and prints tap_0p1_mv, tap_0p5_mv and tap_0p9_mv, S1's R_D tap less vcm. The tap sits at the mean of S1's two outputs, so it is S1's output common mode. Every corner runs even when one fails, and the target then fails.

It was run once on the files of commit 97933fd, with the extracted core and the other blocks as schematics, and took 56 CPU seconds for the five corners.

| Corner | vctrl 0.1 V | vctrl 0.5 V | vctrl 0.9 V |
|---|---|---|---|
| tt | -2.8 mV | -4.4 mV | -5.3 mV |
| ss_cold | -2.1 mV | -3.2 mV | -3.8 mV |
| ss_hot | -5.8 mV | -10.0 mV | -16.4 mV |
| ff_cold | -1.0 mV | -2.6 mV | -3.4 mV |
| ff_hot | -4.2 mV | -8.4 mV | -14.4 mV |

The tap still sits below vcm at every corner and level, but by 1.0 to 16.4 mV against the 2 to 9 mV recorded on the schematic after the 8u/2u mirror. The gap grows with the gain and is largest at the hot corners. The extraction does not cause it, because it adds capacitance only: the same deck on the schematic core (without the node sets, which name the extracted nets) gave the same taps within 0.001 mV at tt, ss_hot and ff_hot. Since that figure the servo's inputs went to 16u/4u and its tail to 3 uA, and this run does not separate the two.
