# Supply step: gain settling at the two ends of the control range

The supply_step bench (benches/supply_step.sp, benches/supply_step_post.py, python/vga_measure/supply_step.py) steps the analog top's supply by 100 mV in 10 ns at 0.3 us and times the gain's return to its value at the new supply. The offset loop is released (fast = 0), en is tied to the supply, vctrl follows the supply as a ratio (0.1 and 0.9 V at 1.2 V), and the top is driven through 50 ohm a side and loaded with 200 fF a side. The step goes toward the inside of the supply range: up from 1.08 V at the slow corners and down from 1.32 V at the fast ones. At 1.2 V it goes up, to 1.3 V, in the direction of the slow corners.

## Measurement

| Item | Choice |
|---|---|
| tone | 10 MHz, 10 mVppd differential at the sources |
| record | 2.8 us, the step at 0.3 us |
| time step | at most 2.5 ns, 40 points a period |
| gain | one-period sine fits of input and output, windows 10 ns apart |
| reference | ac analysis at 10 MHz at the new supply, in the same deck |
| time_LEVEL_us | start of the earliest window from which every window stays within 0.5 dB of the reference, less 0.3 us |

The tone sets the time resolution. One period must be short against the 0.5 us limit and against the 1 MHz ring, and it must hold enough steps for the fit, so 10 MHz with 40 points a period gives 1120 steps a level. The measurement fails, rather than printing a figure, when the gain is still more than 0.5 dB off at the end of the record, when it has been back for less than 0.5 us at the end, when the supply does not move by the expected step, or when the gain before the step differs from the ac gain at the old supply by more than 0.1 dB. That last check holds to 0.05 dB at every corner and level, which shows that 40 points a period leave no bias against the small-signal reference. The bench prints time_low_us, time_high_us, peak_low_db and peak_high_db (the largest deviation from the reference, in one window), and time_us as the worse of the two levels.

## Figures

Supply_step bench, extracted core with the estimated wire loads on the schematic blocks, commit 7ed8acb.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| supply (V) | 1.2 to 1.3 | 1.08 to 1.18 | 1.08 to 1.18 | 1.32 to 1.22 | 1.32 to 1.22 |
| time_low_us | 0.52 | 0.28 | 0.69 | 0.42 | 0.48 |
| peak_low_db | +1.37 | +1.34 | +1.39 | -1.29 | +1.21 |
| time_high_us | 0.03 | 0.07 | 0.03 | 0.05 | 0.03 |
| peak_high_db | +0.67 | +0.92 | +0.60 | -0.96 | -0.70 |
| time_us | 0.52 | 0.28 | 0.69 | 0.42 | 0.48 |

The row fails at tt (0.52 us) and ss_hot (0.69 us). The peak figures are means over one period of the tone, so a swing shorter than 100 ns right after the edge shows smaller than it is. It does not move the settling time, which is set by the ring that follows. One run of the bench, both levels, takes 115 s of CPU at tt, 131 s at ss_cold, 118 s at ss_hot, 210 s at ff_cold and 100 s at ff_hot.

## The low-gain end misses the row

At vctrl 0.9 V the gain is back within 0.5 dB within 0.1 us at every corner. At vctrl 0.1 V the gain first moves by 1.2 to 1.4 dB and then rings at about 1.1 MHz at ss_cold and ss_hot, and it takes up to 0.69 us (ss_hot), against the 0.5 us of the row. The ring frequency is that of the vcp servo and the vcn loop at vctrl 0.1 V, which cross near 1 MHz at the slow corners with 51.7 to 54.7 degrees (doc/notes/stability-every-loop.md). The I_T regulator (8.5 MHz, 91 degrees) and the converter loop (2.8 MHz, 101 degrees) do not ring.

The same record at ss_hot and vctrl 0.1 V with the generator's nodes saved (the bench's deck of commit 7ed8acb with more nodes saved, run outside the repository) shows vcn, the replica's outr and the output common mode ringing at 1.15 MHz, with 8 mV peak to peak in vcn between 0.8 and 1.6 us, and vcp at about 1 MHz. gpass is still within 0.5 us, and d2 drifts by 3 mV at about 0.4 MHz. Twice the Miller capacitance in the vcn amplifier (XCC 40u instead of 28u) or in the vcp servo (XCA 85u instead of 60u) lowered the ring to about 0.75 MHz and lengthened the settling to 0.79 and 0.77 us against 0.69 us. The ring is therefore the joint mode of the vcn loop and the vcp servo, which share the replica's outr and cross at the same frequency, and it needs more damping rather than a lower crossing. S1's trim also moves by 35 mV and recovers at about 0.5 MHz, which leaves a tail near 0.1 dB. The row is listed in signoff/pending. Damping the two loops at the low-gain end is later work.

## Operating point at ff_cold

The first deck drove en from a behavioural source that followed the supply. Its transient operating point failed at ff_cold, through dynamic and true gmin stepping and then source stepping, while the deck's plain and ac operating points converged by source stepping. A .nodeset on the bias and generator levels did not help. With en tied to the supply node itself the transient's operating point converges at ff_cold as at the other corners.
