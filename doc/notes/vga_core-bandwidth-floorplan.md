# vga_core: bandwidth with the floorplan's wire loads

The degeneration capacitors have since been drawn 26u by 30.5u, with S1's lighter degeneration resistor (doc/notes/vga_core-gain-fast-passives.md). The figures below belong to the 26u squares.

With the wire loads of 30, 50 and 45 fF per side and the 24u PMOS loads, the bandwidth at maximum gain fell to 323 MHz at ss_cold and 331 MHz at ss_hot (`signoff sim signoff/vga.toml ac`, schematic, commit 18addb3), against a target of 340 MHz on the schematic.

A larger degeneration capacitor moves the zero down and recovers the bandwidth at maximum gain, but the node poles rise at the low-gain end, where the NMOS loads add conductance, so the same zero peaks there. With 24u squares (0.86 pF) the response at ss_cold reached 375 MHz at vctrl 0.9 V but peaked by 1.5 dB at 0.1 V. The neutralisation capacitors do not have that cost, because they act through the pair's Miller capacitance, which matters only where the stage has gain. A sweep of the neutralisation squares from 4u to 5.5u and of the degeneration squares from 16u to 28u at ss_cold, ss_hot, ff_cold and ff_hot, at vctrl 0.1, 0.5 and 0.9 V (an AC deck of the analog top, not kept in the repository), first chose 5.5u neutralisation squares with the 20u degeneration squares kept: 347 MHz at ss_cold on the schematic at maximum gain, with 0.31 dB of peaking at the low-gain end.

## On the drawn core

The first drawn core, with 4u neutralisation and 20u degeneration squares, gave 257 MHz at ss_cold on its extracted netlist (`signoff run signoff/vga_core.toml`, core_bandwidth row), against the limit of 300 MHz. Each stage node carried 90 to 115 fF of wiring, against the 30 to 50 fF that the estimates assumed. About 50 fF of it is to vdd and vss, much of it in the Metal1 strips over the devices' own sources and drains, and 14 to 19 fF is between the p and n sides. Moving the outputs away from the inputs, running signal tracks between static ones and drawing the signal lines at minimum width had already taken it up from 143 MHz.

The same sweep, repeated on the extracted netlist with the capacitors' sizes as parameters, moved the choice. Extraction lowers the node poles, so a given zero peaks less at the low-gain end than on the schematic, and the 5.5u neutralisation with 26u degeneration squares (1 pF) reached 327 MHz at ss_cold at maximum gain. The cost is peaking at the low-gain end: 1.4 dB at ss_cold and 1.6 dB at ff_cold at vctrl 0.1 V, near 0.8 to 1.2 GHz, against 0.5 dB in the plan. It is accepted, because the bandwidth is a limit of the specification and the peaking lies above the band. With 24u squares the peaking stays near 1 dB, but ss_cold reaches only 309 MHz.

The core drawn again with these capacitors gave 328 MHz at ss_cold, 338 MHz at ss_hot, 375 MHz at tt and 406 MHz at ff_cold and ff_hot on its extraction (`signoff run signoff/vga_core.toml` on the files of commit 8385e15).

## The sweep as a make target

`make capacitor-sweep` keeps this sweep. It draws and extracts the core once in a copy of the project's files, then for each pair of sizes substitutes the neutralisation and degeneration squares in a copy of that extraction and runs the ac bench (benches/ac.sp, through benches/records.toml) at ss_cold, ss_hot, ff_cold and ff_hot, at vctrl 0.1, 0.5 and 0.9 V. The wiring is therefore that of the drawn 5.5u and 26u capacitors in every case. The sizes are substituted in the extraction rather than drawn, because the cell cannot hold 28u degeneration squares. The SWEEP_NEUTRALISATION, SWEEP_DEGENERATION and SWEEP_CORNERS variables narrow the grid.

The whole grid of 20 pairs at four corners was run once on the files of commit 97933fd, with the extracted core and the other blocks as schematics. It took 592 CPU seconds. Each entry below gives the bandwidth at maximum gain at ss_cold, then the largest peaking at vctrl 0.1 V over the four corners.

| Neutralisation | 16u | 20u | 24u | 26u | 28u |
|---|---|---|---|---|---|
| 4u | 237.2 MHz, 0.03 dB | 258.1 MHz, 0.31 dB | 290.8 MHz, 1.23 dB | 308.8 MHz, 1.75 dB | 325.2 MHz, 2.25 dB |
| 4.5u | 244.2 MHz, 0.03 dB | 266.1 MHz, 0.28 dB | 298.9 MHz, 1.20 dB | 316.3 MHz, 1.73 dB | 331.9 MHz, 2.23 dB |
| 5u | 251.9 MHz, 0.03 dB | 273.9 MHz, 0.26 dB | 306.0 MHz, 1.18 dB | 322.6 MHz, 1.71 dB | 337.5 MHz, 2.21 dB |
| 5.5u | 259.4 MHz, 0.03 dB | 281.7 MHz, 0.23 dB | 312.4 MHz, 1.15 dB | 327.8 MHz, 1.68 dB | 341.5 MHz, 2.18 dB |

For the chosen 5.5u and 26u squares the target gives:

| Corner | Bandwidth, 0.9 V | Bandwidth, 0.5 V | Bandwidth, 0.1 V | Peaking, 0.1 V | Peaking, 0.5 V | Peaking, 0.9 V |
|---|---|---|---|---|---|---|
| ss_cold | 327.8 MHz | 501.1 MHz | 794.0 MHz | 1.55 dB | 0.46 dB | 0.14 dB |
| ss_hot | 338.0 MHz | 516.5 MHz | 786.1 MHz | 1.59 dB | 0.56 dB | 0.13 dB |
| ff_cold | 408.9 MHz | 669.7 MHz | 1101.0 MHz | 1.68 dB | 0.36 dB | 0.29 dB |
| ff_hot | 409.7 MHz | 671.1 MHz | 1078.6 MHz | 1.58 dB | 0.34 dB | 0.22 dB |

The bandwidths agree within 1 MHz at ss_cold and ss_hot and within 4 MHz at ff_cold and ff_hot with those of the core drawn again (328, 338 and 406 MHz above, commit 8385e15). The peaking at vctrl 0.1 V is 0.1 to 0.15 dB above the 1.4 dB at ss_cold and 1.6 dB at ff_cold of the earlier sweep, and 24u squares give 312.4 MHz against 309 MHz. The earlier sweep substituted the sizes in the extraction of the first drawn core, with its 4u and 20u capacitors and its wiring, so the two sweeps do not share their parasitics.

The grid shows what each group buys. With 26u degeneration squares, the neutralisation squares from 4u to 5.5u raise the bandwidth at maximum gain from 308.8 to 327.8 MHz at ss_cold and from 366.3 to 408.9 MHz at ff_cold, while the peaking at vctrl 0.1 V falls slightly (1.65 to 1.55 dB at ss_cold) and the peaking at 0.5 V rises from 0.38 to 0.46 dB at ss_cold. Every 2u of degeneration square from 24u upwards adds about 15 MHz at ss_cold and about 0.5 dB of peaking at 0.1 V. With 16u or 20u squares no pair reaches the core_bandwidth limit of 300 MHz at ss_cold. 5.5u is the largest neutralisation square swept, so the sweep does not show where the neutralisation stops paying.

The first sweep on the schematic (347 MHz with 5.5u and 20u squares) was not repeated, because the core's schematic no longer carries the floorplan's wire loads and would not give the same comparison.
