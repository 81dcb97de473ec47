# vga_ctrl: pair-mirror sinks away from their diodes' drain voltage

The gain bench at commit 18addb3 gave a best-fit error of 1.04 dB at ss_cold and 1.13 dB at ff_hot on the schematic (`signoff sim signoff/vga.toml gain --corner ss_cold --samples 0`, and the same at ff_hot). At ss_cold the gain was 1 dB high at vctrl 0.1 V, and at ff_hot the middle of the range sagged and the top bent upward.

The cause was in the converter's input mirrors. The sinks that copy I_a/8 and I_b/8 sat at the drain voltage that one diode-connected cascode bias gave them, which was 190 mV below the pair diodes at ss_cold and up to 60 mV above them at ff_hot, and at L=1u the sinks' drain-induced barrier lowering turned this into a copy ratio of 0.78 (I_a side) against 0.84 (I_b side) at ss_cold and 1.08 against 1.23 at ff_hot. The b-side diode also sat at 44 mV at ff_hot, below 4 phi_t. The converter therefore delivered 12% too little current at the low-gain end at ss_cold and 20% too little at ff_hot (block-level operating points of vga_bias and vga_ctrl with vctrl 0.1 V, outside the repository). A second fault added to it at ff_hot: the diode in P2's drain left P2 only 40 to 110 mV of source-drain voltage, so P2 left weak-inversion saturation near the knee.

The cascode bias is now a stack of a sink copy and a cascode copy, so each sink's drain follows its diode's gate at every corner, and the mirrors run at L=12u with a diode W/L of 4, which holds the diodes above 4 phi_t at ff_hot. P2 now drains straight into d2, and the clamp described in vga_ctrl-converter-windup.md takes over the diode's job above V_hi. With the generator of commit fd1c666 the gain bench gives an error of 0.06 dB at ss_cold and 0.12 dB at ff_hot, and 0.03 to 0.18 dB at the other corners (schematic, `--samples 0`). No change in the cells was needed.
