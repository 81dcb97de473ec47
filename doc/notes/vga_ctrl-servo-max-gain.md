# vga_ctrl: vcp servo margin with the tripled output stage

With the servo's output stage at three times its current (24 uA) and its nulling resistor cut to a third, but the first build's 36 um Miller capacitor, the stability bench at tt gave 43 degrees at vctrl 0.1 V and 30 degrees at 0.9 V, crossing at 13.7 MHz at the top of the range (`signoff sim signoff/vga.toml stability --corner tt --samples 0`, schematic, not committed). The replica's larger R_L raises the loop gain at maximum gain, so the crossing moved up to the output pole.

The Miller capacitor is now about 5 pF (60 um) and the nulling resistor sits a little above 1/gm of the output stage (12 um of 0.5 um rppd). A larger resistor moved the crossing at 0.9 V out to 28 to 34 MHz at ff_cold, where the zero lifts the gain again. With the vcn amplifier's nulling resistor raised from 29 um to 36 um as well, every loop has 51 degrees or more at every corner (stability bench, commit fd1c666, schematic). The servo's margin at vctrl 0.1 V is the smallest, 51.0 degrees at ss_cold.
