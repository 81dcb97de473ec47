# vga_core: S1's common-mode servo on its first runs

S1 trims 40% of its PMOS current with a five-transistor servo that compares its R_D tap with vcm. Two faults showed on the first runs, both on the schematic with the circuit of commit 18addb3 and its predecessor.

The first cut gave 13.9 dB of maximum gain and 1.55 dB of best-fit error at tt (`signoff sim signoff/vga.toml gain --corner tt --samples 0`). The servo's hold-off PMOS had its gate on enb instead of en, so it pulled the trim gates to vdd while the amplifier was enabled, and S1's outputs sat 200 mV below vcm at maximum gain. The gate is now en.

With that fixed, S1's common mode sat 67 to 115 mV above vcm at ff_hot while the other corners held within 10 mV (an operating-point deck of the analog top at vctrl 0.1, 0.5 and 0.9 V, not kept in the repository). The 2u/4u PMOS mirror needed 0.62 V of VSG for 2.4 uA there, so the diode sat at 0.70 V and the input device on that side, with its gate near 1 V, had 15 mV of drain-source voltage. The mirror is now 8u/2u, near weak inversion, and at every corner S1's tap sits 2 to 9 mV below vcm over the control range.

That residual comes from the output-side input device, which runs at about 0.11 V of drain-source voltage at ff_hot. Inputs in moderate inversion (4u/4u) would give it more room, but they changed the best-fit error by under 0.05 dB at ss_cold and ff_hot in the same gain sweep, so the inputs stayed in weak inversion. The input common mode no longer moves the law: the gain sweep at 0.60 and 0.70 V gave the same span and error within 0.1 dB at ss_cold and ff_hot (an AC sweep of the analog top with the schematic core and the generator of commit 18addb3, not kept in the repository). It was not repeated on the final files.

## Matching and margin on the drawn core

With the generator's knee sized for matching, the worst of the ten mismatch samples at tt gave 1.02 dB of best-fit error on the extracted core (`signoff sim signoff/vga.toml gain --corner tt`, files of commit e4de1fb), against the limit of 1 dB. The servo's offset moves S1's common mode against the replica, and every mV of it moves S1's NMOS-load current by about 3%, so the inputs went to 16u/4u, four times the area. The worst sample then gave 0.945 dB with a 16u/4u mirror as well (same command, commit 34628b1). The draws are not the same draws as before, because devices changed.

The larger inputs left S1's loop with 45.8 degrees at maximum gain at tt and ff_cold on the extracted core (`signoff sim signoff/vga.toml stability`), and a 16u/4u mirror gave the same. Halving the servo's tail current to 2 uA halves its crossing against the poles of the S1 output and the mirror, and gave 62.9 degrees at ff_cold, with every loop at 50.5 degrees or more at every corner (commit 30d902a). The mirror went back to 8u/2u, because the larger one did not help the margin.

With the tail at 3 uA (doc/notes/vga_core-s1-servo-wake.md) the worst sample gave 0.977 dB (`signoff sim signoff/vga.toml gain --corner tt`, commit aa993be), within the limit but above the 0.7 dB target.
