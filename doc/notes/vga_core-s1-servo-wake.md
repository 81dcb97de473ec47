# vga_core: slow settling of S1's servo at ss_cold

S1's common-mode servo is a single-stage loop whose crossing follows its loop gain, and the loop gain falls as the NMOS loads add conductance to S1's output common mode. At maximum gain the loop is fast and its margin is the limit, in the middle and at the bottom of the control range it is slow.

| Servo tail | Stability at maximum gain, worst corner | Wake at ss_cold, vctrl 0.1 V | vctrl 0.5 V | vctrl 0.9 V |
|---|---|---|---|---|
| 4 uA | 44.7 deg (ff_cold) | not run | not run | not run |
| 2 uA | 62.9 deg (ff_cold) | 1.47 us, 0.09 dB of drift | no figure, 1.18 dB of drift | 1.76 us |
| 3 uA | 53.5 deg (ff_cold) | no figure, 0.46 dB of drift | 1.72 us | 1.52 us |

The figures come from `signoff sim signoff/vga.toml stability --corner ff_cold` and `signoff sim signoff/vga.toml wake --corner ss_cold --samples 0` on the extracted core, with S1's servo inputs at 16u/4u and its mirror at 8u/2u (commits 30d902a for 2 uA and aa993be for 3 uA, whose only difference is the tail). "Drift" is the gain's movement over the record's last 0.5 us, which the wake measurement refuses above 0.1 dB. With 2 uA the gain at vctrl 0.5 V settled near 1.9 dB at 1.2 us and then rose steadily to 4.2 dB at 2.9 us, a slow tail with a time constant near 1 us rather than slewing.

The same generator with the schematic core and a 4 uA servo on 8u/2u inputs woke in 1.02 us at ss_cold and vctrl 0.5 V, so the slow tail comes with the drawn core's wiring and the larger, slower servo. It is not fixed. The candidate fix is a servo whose crossing does not follow the stage gain: a nulling resistor in series with its 1 pF, for margin at maximum gain with 4 uA or more of tail, or a second sense point that holds the loop gain. These are two attempts recorded, and the wake row stays in signoff/pending.
