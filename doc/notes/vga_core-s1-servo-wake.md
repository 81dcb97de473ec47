# vga_core: slow settling of S1's servo at ss_cold

S1's common-mode servo is a single-stage loop whose crossing follows its loop gain, and the loop gain falls as the NMOS loads add conductance to S1's output common mode. At maximum gain the loop is fast and its margin is the limit, in the middle and at the bottom of the control range it is slow.

| Servo tail | Stability at maximum gain, worst corner | Wake at ss_cold, vctrl 0.1 V | vctrl 0.5 V | vctrl 0.9 V |
|---|---|---|---|---|
| 4 uA | 44.7 deg (ff_cold) | not run | not run | not run |
| 2 uA | 62.9 deg (ff_cold) | 1.47 us, 0.09 dB of drift | no figure, 1.18 dB of drift | 1.76 us |
| 3 uA | 53.5 deg (ff_cold) | no figure, 0.46 dB of drift | 1.72 us | 1.52 us |

The figures come from `signoff sim signoff/vga.toml stability --corner ff_cold` and `signoff sim signoff/vga.toml wake --corner ss_cold --samples 0` on the extracted core, with S1's servo inputs at 16u/4u and its mirror at 8u/2u (commits 30d902a for 2 uA and aa993be for 3 uA, whose only difference is the tail). "Drift" is the gain's movement over the record's last 0.5 us, which the wake measurement refuses above 0.1 dB. With 2 uA the gain at vctrl 0.5 V settled near 1.9 dB at 1.2 us and then rose steadily to 4.2 dB at 2.9 us, a slow tail with a time constant near 1 us rather than slewing.

The same generator with the schematic core and a 4 uA servo on 8u/2u inputs woke in 1.02 us at ss_cold and vctrl 0.5 V, so the slow tail comes with the drawn core's wiring and the larger, slower servo.

## Cause and fix

A record of S1's tap, the trim node, vcn, vcp and the offset loop's outputs at ss_cold and vctrl 0.1 V (the wake deck with those nodes saved, not kept) showed where the time went. The trim node starts at vdd, held there while disabled, and must travel about 0.5 V to its working point near vcp. The servo drives it with a current proportional to S1's common-mode error, and at the low-gain end the NMOS loads make that error small for a given trim current, so the last 0.2 V took about 2 us. The trim loop there has 13.7 dB of loop gain and crosses at 0.29 MHz (stability bench, ss_cold, extracted).

The servo capacitor now goes from the trim node to vcp rather than to vdd. The trim follows vcp as the generator wakes, so the servo integrates only S1's own error. Its margin at maximum gain rose from 53.5 to 60.9 degrees at ff_cold (`signoff sim signoff/vga.toml stability --corner ff_cold --samples 0`).

After that the gain at ss_cold and vctrl 0.1 V still rang by 0.15 dB between 2.5 and 3 us, with vcn and S1's common mode moving by about 1 mV. That is the generator's vcn and vcp loops settling together, and it is gone by 3.5 us, so the wake record now runs 4 us.

| Attempt | Wake at ss_cold, vctrl 0.1 V | Drift over the last 0.5 us | Run |
|---|---|---|---|
| capacitor to vdd, 3 us record, schematic | no figure | 0.456 dB | schematic |
| capacitor to vcp, 3 us record, schematic | no figure | 0.189 dB | schematic |
| capacitor to vcp, 4 us record, schematic | 1.61 us | 0.012 dB | schematic |
| capacitor to vcp, 4 us record, extracted | 1.60 us | 0.013 dB | extracted core |

The runs are `signoff sim signoff/vga.toml wake --corner ss_cold --samples 0 --at vctrl=0.1` (with `--schematic` where marked) on the files of commit 87a4b45, before the enable switches were added to the core. A copy with an ideal source lifting the offset loop's start-up clamps by 0.5 V changed the drift by less than 0.01 dB, so the offset loop's slow common-mode start does not set the wake time.
