# vga_ctrl: off-state leakage moved the knee at ff_hot

At ff_hot the converter's output fell to zero about 40 mV below V_hi, so the gain was flat over the top of the range and the best-fit error reached 1.1 dB (gain bench at commit 18addb3, schematic). At vctrl 0.84 V (scaled to 1.2 V) P2 carried 14 nA against the 33 nA that the pair currents ask for (block-level operating point of vga_bias and vga_ctrl at ff_hot, outside the repository). The wake-up pull on g1 leaked 12.6 nA with its gate at 2 mV, because a 1u/0.5u NMOS at 85 C in the fast corner passes that much with no gate drive. The minimum-length power-down pulls on d2 and g1 added about 1 nA each.

The pull is now two stacked 1u/2u devices, the pull-ups on g1 and g3 are L=0.5u and the converter's start-point pulls are stacked L=2u devices. The leakage into g1 is about 3 nA and into d2 about 2 nA at ff_hot, and the two partly cancel at the knee. The drain junctions, not the channels, now set the floor.
