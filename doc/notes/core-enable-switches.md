# vga_core: an enable switch on every branch

Before this change the split tails, the feedback pair's tail (XM11), the PMOS loads, S1's trim sources and the feedback sources (XM12, XM13) were turned off only by their bias gates pulled to a rail. Every branch from vdd to vss now has a series switch of its own, driven by en or enb.

| Branch | Switch | Size | Drop when enabled |
|---|---|---|---|
| split tails, every cell and both S1 halves | NMOS at the tail's drain, gate en | 66u/0.13u, 12 fingers of 5.5 um | about 1.7 mV at 110 uA at ss_cold |
| feedback tail XM11 | NMOS at its drain, gate en | 22u/0.13u, 2 fingers of 11 um | about 1.5 mV at 33 uA, scaled from the tail switch |
| unit-cell PMOS loads | PMOS at the load's source, gate enb | 36u/0.13u | about 6 mV at 133 uA at ff_hot |
| S1 main loads, one per half | PMOS at the source, gate enb | 21.6u/0.13u | as the unit cell's (1.5 um of switch per um of load) |
| S1 trim sources, one per half | PMOS at the source, gate enb | 14.4u/0.13u | as the unit cell's |
| feedback sources XM12, XM13 | PMOS at the source, gate enb | 8u/0.13u | about 3 mV at 16.5 uA at ff_hot |

The drops were read from an operating-point deck of a single switch at the given current (not kept in the repository). The tail switch sits at the drain so that the tail current does not depend on its drop. The replica half-cell in vga_ctrl carries exactly a cell's load switch and tail switch, so the vcp servo sets the cells' load currents through the same drop.

In the drawn core the tail switches sit in the pair row, right of the output divider, where that row was empty, so the cell keeps the tail row's width. The load switches sit in the PMOS row beside their loads, with a switched-source line for each load. No switch diffusion is on a stage output.

The headroom bench reads each load and tail current from a copy of the device, which now includes a copy of its switch. The tail drain-source voltage is read inside that copy's switch, so it no longer includes the switch's drop.

## Figures

Every figure below is from `signoff sim signoff/vga.toml BENCH --corner CORNER --samples 0` on the extracted core, except core_bandwidth, which is from `signoff run signoff/vga_core.toml -j 2`. "Before" is commit 339eeb9, "after" is commit 80408e8. The ss_hot gain, the stability run and the last core_bandwidth run were made on commit 3827c07, whose circuit and drawn core equal those of 80408e8.

| Figure | Corner | Before | After |
|---|---|---|---|
| gain span | tt | 23.71 dB | 23.75 dB |
| maximum gain | tt | 18.17 dB | 18.18 dB |
| best-fit gain error | tt | 0.106 dB | 0.114 dB |
| gain span | ss_hot | 22.67 dB | 22.73 dB |
| maximum gain | ss_hot | 16.60 dB | 16.61 dB |
| best-fit gain error | ss_hot | 0.324 dB | 0.392 dB |
| tail headroom | ss_cold | 164.1 mV | 162.8 mV |
| tail headroom | ff_hot | 296.7 mV | 294.6 mV |
| current balance | ss_cold | 25.09% | 25.44% |
| current balance | ff_hot | 54.65% | 54.82% |
| output common-mode move | ss_cold | 2.19 mV | 2.28 mV |
| output common-mode move | ff_hot | 2.74 mV | 3.02 mV |
| power-down current (pd) | ff_hot | 1.75 uA | 1.57 uA |
| bandwidth at maximum gain (ac) | ss_cold | 327.6 MHz | 329.8 MHz |
| smallest phase margin (stability) | ff_cold | 50.33 deg | 49.96 deg |

On the core's own configuration the drawn core passes DRC and LVS, the planted layout fault is caught, and core_bandwidth is 378.1 MHz at tt, 329.8 MHz at ss_cold, 339.8 MHz at ss_hot, 411.1 MHz at ff_cold and 411.9 MHz at ff_hot (limit 300 MHz).

Under mismatch at tt, the first two of the ten fixed-seed samples gave a best-fit error of 0.62 and 0.73 dB, a span of 22.4 and 25.4 dB and a maximum gain of 18.41 and 18.53 dB (`signoff sim signoff/vga.toml gain --corner tt --samples 2`, commit 80408e8). The draws are not those of earlier runs, because devices were added.

The smallest phase margin is the vcp servo's at the low end of the control range. At ff_cold it stays above the 45 degree limit but falls 0.04 degrees short of the 50 degree target, and the servo's compensation was not retuned. The other corners gave 51.87 degrees at tt, 50.50 at ss_cold, 53.17 at ss_hot and 50.85 at ff_hot (same command, commit 3827c07).

The headroom figures before and after come from different versions of the headroom bench, so the 1.3 mV and 2.1 mV falls in tail headroom are mostly the switches' drops.

## LVS failure on the first drawing

The first drawing of the switches failed LVS (`signoff extract signoff/vga_core.toml vga_core`, on the files of commit f190e4a with the first layout edit, not committed): the layout had 65 PMOS devices against 57 in the schematic. S1's main loads and trim sources are drawn half in each of the two unit halves, and each half got its own switches, while the schematic had one switch per load across both halves. The schematic now has one main load and one trim source per half (XM7A, XM7B and so on, each half of the former device) with a switch each, and LVS matches.

## Not covered

The whole-macro transients (wake, control_step, restart) and mismatch samples 3 to 10 were not rerun. The en pin now drives 1.14 mm of 0.13u NMOS gate in the tail switches of the core and the replica, which is 1.8 pF at tt with the switches on (an AC deck of the switches alone, not kept in the repository), and enb drives about 0.8 mm of PMOS gate, which the 4u/2u enable inverter still switches within 1.2 ns at ss_cold (a deck of the inverter with that load, not kept in the repository).

The whole `.ci/run` on a clean clone of commit 36f86b2, which holds these switches and S1's servo capacitor on vcp, then ran every row with them. Its figures are in the README, and the one new miss, the best-fit error of one mismatch sample, is in doc/notes/gain-error-mismatch-switches.md.
