# Control steps settle in about 1.3 us, not 0.5 us

The control_step bench steps vctrl among 0.1, 0.5 and 0.9 V and times each step to a gain within 0.5 dB of its final value. The aim was 0.5 us at every corner. On the extracted core the longest step takes 0.98 to 1.32 us, and only the steps down from 0.9 to 0.5 V come near the aim.

| Corner | 0.1 to 0.5 V | 0.5 to 0.9 V | 0.9 to 0.5 V | 0.5 to 0.1 V | 0.1 to 0.9 V | 0.9 to 0.1 V |
|---|---|---|---|---|---|---|
| tt | 0.66 us | 1.02 us | 0.54 us | 0.62 us | 1.12 us | 0.60 us |
| ss_cold | 0.68 us | 1.02 us | 0.54 us | 1.08 us | 1.12 us | 1.20 us |
| ss_hot | 0.78 us | 1.20 us | 0.66 us | 0.72 us | 1.32 us | 0.72 us |
| ff_cold | 0.56 us | 0.88 us | 0.48 us | 0.58 us | 0.98 us | 0.62 us |
| ff_hot | 0.68 us | 1.00 us | 0.56 us | 0.74 us | 1.12 us | 0.80 us |

The figures come from the whole `.ci/run` on a clean clone of commit 36f86b2, extracted core. The earlier figure of 1.14 us at ss_cold (commit 421a7df, S1's servo at 2 uA) is in the history of signoff/pending.

Steps up to maximum gain are the slowest. The likely cause, not yet shown by a run, is that near the top of the range the NMOS loads carry only the small difference between the tail's current and the PMOS loads' and R_L's, so the gain there follows the generator's vcp servo and vcn loop and S1's common-mode servo, whose crossings lie near 1 MHz at ss_cold (stability bench on the files of commit 339eeb9), so the last 0.5 dB takes about three of their time constants. The cause has not been taken further. A faster generator would need both of its loops moved to higher crossings together, because they share the replica node and ring against each other at the low-gain end (doc/notes/vga_core-s1-servo-wake.md).

The project row control_step is held at 1.35 us, the figure reached, and the README states that the aim is missed.
