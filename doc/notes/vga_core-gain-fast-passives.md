# vga_core: maximum gain with slow transistors and fast passives

S1's degeneration resistor is 2u by 1.3u (203 ohm at tt), against the unit cell's 2u by 2.84u (402 ohm), and every degeneration capacitor is drawn 26u wide and 30.5u long (1.19 pF). With these sizes the maximum gain at the crossing of slow transistors with fast passives at 1.08 V is 16.448 dB hot and 16.632 dB cold on the extracted core. That is 0.3 dB or more above the specification's 16 dB, the room kept for the small standing NMOS-load current that the control-voltage generator will leave at the top of its range.

## Cause

With fast passives the rppd sheet resistance is 234 ohm/sq against 286 ohm/sq, so R_L, R_D and R_S fall by 17 to 18%. The bias's beta multiplier follows 1/R, so every tail carries about 22% more current. If the pairs' gm followed their current, the gain would not move. The pairs run near 5 uA/um at L=0.35u, in moderate inversion, where gm/ID falls as the current density rises, so gm grows only as about I^0.66. The degeneration gives a little back, because R_S falls as well.

The table follows one unit cell of S2 at maximum gain (vctrl 0.9 V at 1.2 V, scaled with the supply). The gain is gm_eff R_par, with gm_eff = gm/(1 + D) and D = (gm + gmb + gds) R_S/2, and R_par takes in R_L, one half of R_D, the PMOS load, the nearly idle NMOS load and the pair's degenerated output conductance.

| Figure | ss_hot | ss_bcs_lv_hot | Change | ss_cold | ss_bcs_lv_cold | Change |
|---|---|---|---|---|---|---|
| Tail current, one side | 106.8 uA | 129.8 uA | +1.69 dB | 68.1 uA | 83.3 uA | +1.74 dB |
| Pair gm/ID | 12.33 | 11.55 | -0.57 dB | 18.66 | 17.47 | -0.58 dB |
| Pair gm | 1.317 mS | 1.499 mS | +1.12 dB | 1.272 mS | 1.455 mS | +1.17 dB |
| R_S | 441 ohm | 367 ohm | | 437 ohm | 365 ohm | |
| Degeneration factor D | 0.341 | 0.323 | +0.12 dB | 0.322 | 0.307 | +0.10 dB |
| gm_eff | 0.982 mS | 1.133 mS | +1.24 dB | 0.962 mS | 1.113 mS | +1.27 dB |
| R_par | 1921 ohm | 1594 ohm | -1.62 dB | 1972 ohm | 1632 ohm | -1.64 dB |
| gm_eff R_par | 1.886 | 1.806 | -0.38 dB | 1.897 | 1.816 | -0.38 dB |

R_par falls with the resistors and the tail current rises with 1/R, and the two nearly cancel. The stage loses its 0.38 dB to the pair's gm/ID (-0.57 dB), less what the degeneration returns. Every stage loses about the same, so no single stage is the cause:

| Stage gain at 50 MHz | ss_hot | ss_bcs_lv_hot | Change | ss_cold | ss_bcs_lv_cold | Change |
|---|---|---|---|---|---|---|
| S1 | 1.863 | 1.786 | -0.36 dB | 1.901 | 1.821 | -0.37 dB |
| S2 | 1.912 | 1.824 | -0.41 dB | 1.920 | 1.830 | -0.42 dB |
| S3 | 1.899 | 1.823 | -0.35 dB | 1.904 | 1.825 | -0.37 dB |
| Cascade | 16.607 dB | 15.476 dB | -1.13 dB | 16.842 dB | 15.678 dB | -1.16 dB |

Both tables come from a deck of the analog top that solves the operating point and one 50 MHz AC point with the gain bench's sources and loads, and prints the devices' operating points and each stage's gain (in build/, not kept), on the files of commit 7f32d84. The first table is from the schematic core, the second from the extracted core, whose cascade gains equal those of the gain bench. The gm/ID tables of `make gmid` give the same fall: 12.45 at 4.9 uA/um and 11.69 at 5.9 uA/um at L=0.35u and ss_hot.

## Change

| Device | Before | After | Why |
|---|---|---|---|
| XRSA, XRSB (S1) | rppd 2u x 2.84u, 402 ohm | rppd 2u x 1.3u, 203 ohm | D falls to about 0.18 and S1's gain rises by about 1 dB, which makes up the 1.1 dB of all three stages |
| XCS, XCSA, XCSB | cap_cmim 26u x 26u, 1.02 pF | cap_cmim 26u x 30.5u, 1.19 pF | the unit cell's zero falls to about 330 MHz and wins back the bandwidth at maximum gain that S1's higher gain costs |

The capacitances are those of the kit's model at tt, and the resistances are at tt as well. The lighter degeneration acts on gm_eff directly and moves no operating point, because R_S carries no DC current and the generator's replica half-cell does not copy it. Only S1 takes it. At vctrl 0.1 V S1's output is limited by its tail current, so its higher gain leaves the output's compression there where it was, while the same change in S2 and S3 raised their large-signal gain and stopped the p1db bench at ff_hot (doc/notes/vga_core-gain-uniform-degeneration.md). A wider pair bends the gain law against the generator's replica (doc/notes/vga_core-gain-wider-pair.md), and a larger R_D stops the p1db bench as the uniform change did (doc/notes/vga_core-gain-larger-divider.md).

S1's stage gain at 50 MHz is now 1.994 at ss_bcs_lv_hot and 2.029 at ss_bcs_lv_cold (the same deck on the extraction of commit f314403), while S2 and S3 keep theirs within 0.002.

In the layout, S1's shorter resistor moves only its sn column, so the sp column and the output divider stay where the unit cell has them. The capacitor's length sets where the sp column's Metal4 pad lands above the plate, and at 30.5u it falls between the in_p and nbias tracks. If you change the length, keep that pad between two tracks, or the layout script stops. `make capacitor-sweep` now sweeps the degeneration squares over 20u to 30u, around the drawn 793 um2, which a 28.2u square matches.

## Figures before and after

Every row below holds at every corner where it held before. Each cell gives the figure on the files of commit 7f32d84, then on those of commit f314403, from `signoff sim signoff/vga.toml BENCH --corner CORNER --samples 0`, with the drawn core simulated from its extraction and the generator, the offset loop and the bias on their schematics.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| span | at least 18 dB | 23.744, 23.670 | 24.057, 23.988 | 22.726, 22.643 | 24.917, 24.852 | 23.592, 23.521 |
| gain_max | at least 16 dB | 18.181, 19.229 | 16.842, 17.839 | 16.607, 17.623 | 19.491, 20.569 | 17.462, 18.536 |
| gain_error | at most 1 dB | 0.114, 0.106 | 0.0462, 0.0507 | 0.3914, 0.3792 | 0.0286, 0.0306 | 0.2254, 0.2172 |
| bandwidth | at least 300 MHz | 376.01, 365.20 | 327.84, 318.43 | 337.98, 327.63 | 408.87, 398.94 | 409.68, 398.26 |
| peaking (pending) | at most 0.5 dB | 1.664, 1.226 | 1.548, 1.105 | 1.589, 1.140 | 1.678, 1.260 | 1.578, 1.169 |
| low_corner | at most 2 MHz | 0.3197, 0.3150 | 0.1902, 0.1874 | 0.1979, 0.1946 | 0.5338, 0.5274 | 0.3924, 0.3872 |
| p1db | at least 250 mVppd | 650.51, 649.89 | 473.90, 472.90 | 618.11, 617.49 | 626.91, 626.77 | 517.28, 517.34 |
| noise | at most 15 nV/rtHz | 7.4265, 6.6077 | 7.0403, 6.2945 | 8.8371, 7.8697 | 6.3130, 5.6126 | 8.0525, 7.1533 |
| power | at most 3.6 mW | 2.9349, 2.9349 | | | | |
| tail_headroom | at least 100 mV | 246.60, 246.60 | 162.82, 162.82 | 217.36, 217.36 | 272.57, 272.57 | 294.63, 294.63 |
| current_balance | at least 10% | 44.308, 44.308 | 25.437, 25.437 | 47.727, 47.727 | 41.306, 41.306 | 54.823, 54.823 |
| law_span | at least 6 dB | 7.8382, 7.8382 | 7.9920, 7.9920 | 7.4764, 7.4764 | 8.2434, 8.2434 | 7.7267, 7.7267 |
| law_error | at most 0.33 dB | 0.0472, 0.0472 | 0.0701, 0.0701 | 0.0502, 0.0502 | 0.0571, 0.0571 | 0.0966, 0.0966 |
| stability | at least 45 deg | 53.62, 53.61 | 51.69, 51.68 | | | |
| control_step | at most 1.35 us | 1.12, 1.12 | 1.20, 1.20 | 1.32, 1.32 | 0.98, 0.98 | 1.12, 1.12 |
| supply_step (pending) | at most 0.5 us | 0.52, 0.52 | 0.28, 0.28 | 0.69, 0.68 | 0.42, 0.42 | 0.48, 0.48 |
| function | at least 16 dB | 17.959, 19.008 | 16.483, 17.482 | 16.288, 17.310 | 19.339, 20.411 | 17.433, 18.505 |
| model_agreement | at most 0.5 dB | 0.1661, 0.1780 | 0.1759, 0.2795 | 0.1692, 0.2062 | 0.2148, 0.2038 | 0.1856, 0.1385 |

The stability bench was run at tt and ss_cold only. The other rows run at one corner or under mismatch, on the same commits:

| Row | Limit | Where | Before | After |
|---|---|---|---|---|
| core_bandwidth | at least 300 MHz | ss_cold, `signoff run signoff/vga_core.toml` | 327.84 MHz | 318.43 MHz |
| wake | at most 2 us | ss_cold, `--at vctrl=0.1` | 1.6 us | 1.6 us |
| im3 | at most -45 dBc (stretch) | ss_cold, model | -58.97 dBc | -59.04 dBc |
| span_mismatch | at least 18 dB | tt, `--samples 10` | 21.9455 dB | 21.5833 dB |
| gain_error_mismatch | at most 1 dB | tt, `--samples 10` | 0.6732 dB | 0.6745 dB |
| gain_max_mismatch | at least 16 dB | tt, `--samples 10` | 17.661 dB | 18.678 dB |

The mismatch draws are not the same draws before and after, because devices changed. The core_bandwidth figure before is that of the same bench on commit 7f32d84 (`signoff sim signoff/vga.toml ac --corner ss_cold`), which the core's own configuration runs.

## Corner crossings

The crossings of benches/crossings.toml, from `signoff sim benches/crossings.toml gain|ac --corner CORNER --samples 0` on the same two commits, extracted core:

| Crossing | Figure | Before | After |
|---|---|---|---|
| ss_bcs_lv_hot (ss, 1.08 V, 85 C, bcs) | maximum gain | 15.476 dB | 16.448 dB |
| | span, error | 22.439 dB, 0.613 dB | 22.367 dB, 0.600 dB |
| | bandwidth, peaking | 358.58 MHz, 0.881 dB | 350.14 MHz, 0.603 dB |
| ss_bcs_lv_cold (ss, 1.08 V, -20 C, bcs) | maximum gain | 15.678 dB | 16.632 dB |
| | span, error | 23.652 dB, 0.028 dB | 23.591 dB, 0.023 dB |
| | bandwidth, peaking | 350.28 MHz, 0.877 dB | 342.13 MHz, 0.600 dB |
| ss_bcs_cold (ss, 1.32 V, -20 C, bcs) | maximum gain | 17.457 dB | 18.437 dB |
| | span, error | 25.663 dB, 0.123 dB | 25.608 dB, 0.119 dB |
| | bandwidth, peaking | 375.61 MHz, 1.332 dB | 366.58 MHz, 0.980 dB |
| ff_wcs_hot (ff, 1.08 V, 85 C, wcs) | maximum gain | 17.388 dB | 18.496 dB |
| | span, error | 21.735 dB, 0.551 dB | 21.643 dB, 0.532 dB |
| | bandwidth, peaking | 378.74 MHz, 2.038 dB | 365.31 MHz, 1.501 dB |

## What moved

The bandwidth at maximum gain fell by about 10 MHz at every corner, to 318.43 MHz at ss_cold, the price of about 1 dB more gain. The peaking at vctrl 0.1 V fell by about 0.4 dB at every corner, because S1's zero now lies near 660 MHz, but it stays above the 0.5 dB limit and the peaking row stays pending. The noise fell by about 0.8 nV/rtHz with S1's higher gain. The offset loop is closed from the output back to S1's outputs, around S2 and S3 only, so its corner and margins barely moved. No operating point moved either. The headroom, balance, law and power figures are the same to the last digit, and the control-step and supply-step times moved by 0.02 us at most.

The model's agreement at ss_cold rose from 0.176 to 0.280 dB, within its limit. Note that the model bench fits one input limit from a unit cell and gives it to all three stages, so S1's model now compresses later than S1 does.

At vctrl 0.1 V the p1db bench's last step at ff_hot compresses by 1.31 dB, against 1.32 dB before, so that level still finds its compression inside its record. It is the smallest of the five corners (1.61 dB at ff_cold, 1.72 dB at tt, 2.11 dB at ss_hot and 7.18 dB at ss_cold).

With the generator's standing output current added afterwards, the crossings give 16.22 dB at 85 C and 16.51 dB at -20 C (doc/notes/crossings.md), and the `.ci/run` of d044bf4 gives a worst maximum gain of 17.43 dB at ss_hot.
