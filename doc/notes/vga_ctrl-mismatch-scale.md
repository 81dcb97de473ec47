# vga_ctrl: gain error under mismatch after the knee was sized

With the tails that split I_T, the pair-mirror sinks and the reference pair at 72 um2 each, the fixed-seed mismatch run of the gain bench at tt still gave up to 0.97 dB of best-fit error and 19.7 to 25.0 dB of span (`signoff sim signoff/vga.toml gain --corner tt`, commit 4c19f4e, schematic). Doubling the sinks and the reference pair to 144 um2 did not lower the worst sample (1.01 dB, not committed). The worst samples were not knee shifts. Their slope over the top half of the range was 20 to 25% off the nominal, which is the scale error that a few mV of offset between the cells' NMOS loads and the replica load gives, because the loads' current follows their gate-source voltage at e for every n phi_t.

By hand, the largest contributors were the replica load at one eighth of a cell's load (6u/0.26u, about 9% sigma of scale), the vcn amplifier's pair and loads (about 6%), the servo's pair and loads (about 11%, on S1 alone, which follows V_CM rather than outr) and the replica half-cell at half scale, whose mismatch against the cells moves their output common mode at the top of the range, where R_L alone sets it. The replica load is now half of a cell's load behind an output mirror with a gain of eight, the two amplifiers' pairs and loads have four times their area at the same current per unit W/L, and the replica half-cell is one side of a whole cell. This costs about 80 uA of supply current at tt.

The same run at commit fd1c666 gives 0.05 to 0.79 dB of error, 22.3 to 25.3 dB of span and 17.4 to 18.3 dB of maximum gain (schematic). Note that adding devices changes the fixed-seed draws, so these samples are not the same draws as before. Two samples stay above the 0.7 dB design target (0.79 and 0.71 dB), both with the top of the law too steep, which is again a scale error. The cells' own mismatch against the replica has not been separated from the generator's.
