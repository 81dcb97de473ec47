# vga_core: bandwidth with the floorplan's wire loads

With the wire loads of 30, 50 and 45 fF per side and the 24u PMOS loads, the bandwidth at maximum gain fell to 323 MHz at ss_cold and 331 MHz at ss_hot (`signoff sim signoff/vga.toml ac`, schematic, commit 18addb3), against a target of 340 MHz on the schematic.

A larger degeneration capacitor moves the zero down and recovers the bandwidth at maximum gain, but the node poles rise at the low-gain end, where the NMOS loads add conductance, so the same zero peaks there. With 24u squares (0.86 pF) the response at ss_cold reached 375 MHz at vctrl 0.9 V but peaked by 1.5 dB at 0.1 V. The neutralisation capacitors do not have that cost, because they act through the pair's Miller capacitance, which matters only where the stage has gain. A sweep of the neutralisation squares from 4u to 5.5u and of the degeneration squares from 16u to 28u at ss_cold, ss_hot, ff_cold and ff_hot, at vctrl 0.1, 0.5 and 0.9 V (an AC deck of the analog top, not kept in the repository) gave the choice of 5.5u neutralisation squares with the 20u degeneration squares kept. That gives 347 MHz at ss_cold at maximum gain, with 0.31 dB of peaking at the low-gain end, the most of any point in the sweep.
