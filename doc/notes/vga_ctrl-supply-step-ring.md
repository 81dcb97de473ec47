# vga_ctrl: ringing after a supply step at the low-gain end

A 100 mV supply step at vctrl 0.1 V rang at about 2.5 MHz for 0.5 us at commit 18addb3, in vcn, outr, the S1 and S2 common mode and, through the tails' gate capacitance, nbias and pbias (transient of the analog top at tt outside the repository). The converter's nodes did not ring, and vga_bias on its own with the same step did not either. The ring frequency followed the vcn amplifier's Miller capacitor (1.7 MHz with 28 um, 1.2 MHz with 40 um), so it is the vcn loop, whose crossing at vctrl 0.1 V lies next to the vcp servo's. Its decay, about a factor of five each half period, matches the 50 degrees that the bench printed for it.

The stability bench had left S1's common-mode loop open. Trim and trim_rcv were separate nets with nothing between them, so the trim gates floated to 1.15 V at ff_hot with vctrl 0.1 V, against 0.77 V with the loop closed, and S1's output sat 17 mV below V_CM while the other loops were measured. The bench now closes that loop through a probe and measures it at vctrl 0.1 and 0.9 V (trim_low and trim_high). The vcn and vcp loops at the low-gain end were then raised to 51 degrees or more at every corner by the nulling resistors described in vga_ctrl-servo-max-gain.md (stability bench, commit fd1c666, schematic). No loop was found with less margin than the bench prints.
