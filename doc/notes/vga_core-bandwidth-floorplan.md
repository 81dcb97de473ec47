# vga_core: bandwidth with the floorplan's wire loads

With the wire loads of 30, 50 and 45 fF per side and the 24u PMOS loads, the bandwidth at maximum gain fell to 323 MHz at ss_cold and 331 MHz at ss_hot (`signoff sim signoff/vga.toml ac`, schematic, commit 18addb3), against a target of 340 MHz on the schematic.

A larger degeneration capacitor moves the zero down and recovers the bandwidth at maximum gain, but the node poles rise at the low-gain end, where the NMOS loads add conductance, so the same zero peaks there. With 24u squares (0.86 pF) the response at ss_cold reached 375 MHz at vctrl 0.9 V but peaked by 1.5 dB at 0.1 V. The neutralisation capacitors do not have that cost, because they act through the pair's Miller capacitance, which matters only where the stage has gain. A sweep of the neutralisation squares from 4u to 5.5u and of the degeneration squares from 16u to 28u at ss_cold, ss_hot, ff_cold and ff_hot, at vctrl 0.1, 0.5 and 0.9 V (an AC deck of the analog top, not kept in the repository), first chose 5.5u neutralisation squares with the 20u degeneration squares kept: 347 MHz at ss_cold on the schematic at maximum gain, with 0.31 dB of peaking at the low-gain end.

## On the drawn core

The first drawn core, with 4u neutralisation and 20u degeneration squares, gave 257 MHz at ss_cold on its extracted netlist (`signoff run signoff/vga_core.toml`, core_bandwidth row), against the limit of 300 MHz. Each stage node carried 90 to 115 fF of wiring, against the 30 to 50 fF that the estimates assumed. About 50 fF of it is to vdd and vss, much of it in the Metal1 strips over the devices' own sources and drains, and 14 to 19 fF is between the p and n sides. Moving the outputs away from the inputs, running signal tracks between static ones and drawing the signal lines at minimum width had already taken it up from 143 MHz.

The same sweep, repeated on the extracted netlist with the capacitors' sizes as parameters, moved the choice. Extraction lowers the node poles, so a given zero peaks less at the low-gain end than on the schematic, and the 5.5u neutralisation with 26u degeneration squares (1 pF) reached 327 MHz at ss_cold at maximum gain. The cost is peaking at the low-gain end: 1.4 dB at ss_cold and 1.6 dB at ff_cold at vctrl 0.1 V, near 0.8 to 1.2 GHz, against 0.5 dB in the plan. It is accepted, because the bandwidth is a limit of the specification and the peaking lies above the band. With 24u squares the peaking stays near 1 dB, but ss_cold reaches only 309 MHz.

The core drawn again with these capacitors gave 328 MHz at ss_cold, 338 MHz at ss_hot, 375 MHz at tt and 406 MHz at ff_cold and ff_hot on its extraction (`signoff run signoff/vga_core.toml` on the files of commit 8385e15).