# Peaking at the low-gain end

The ac bench sweeps the analog top from 10 kHz to 10 GHz at vctrl 0.1, 0.5 and 0.9 V (scaled by vdd/1.2) with the offset loop released, in one deck. It prints the peaking at each level (the largest gain anywhere in the sweep above the 50 MHz gain), the upper band edge at each level and the lower corner at 0.9 V. bw_mhz and fl_mhz stay the maximum-gain figures that the bandwidth, core_bandwidth and low_corner rows read, and the peaking row holds peaking_db, the largest of the three levels, to 0.5 dB.

| Figure | Meaning |
|---|---|
| bw_mhz, fl_mhz | upper and lower -3 dB edges at vctrl 0.9 V |
| bw_0p1_mhz, bw_0p5_mhz | upper -3 dB edge at vctrl 0.1 and 0.5 V |
| peaking_0p1_db, peaking_0p5_db, peaking_0p9_db | gain peak above the 50 MHz gain at each level |
| peaking_db | the largest of the three, held by the peaking row |

## What fails

The peaking row fails at every corner, at vctrl 0.1 V, and at ss_hot at 0.5 V too. The figures below come from `signoff sim signoff/vga.toml ac --corner CORNER` on commit e18bf78, with the extracted core and the other blocks as schematics.

| Corner | Peaking 0.1 V | Peaking 0.5 V | Peaking 0.9 V | Bandwidth 0.1 V | Bandwidth 0.5 V | Bandwidth 0.9 V | Lower corner 0.9 V |
|---|---|---|---|---|---|---|---|
| tt | 1.68 dB at 398 MHz | 0.49 dB at 251 MHz | 0.20 dB at 5 MHz | 934 MHz | 592 MHz | 378.1 MHz | 0.330 MHz |
| ss_cold | 1.56 dB at 335 MHz | 0.47 dB at 211 MHz | 0.13 dB at 4 MHz | 797 MHz | 503 MHz | 329.8 MHz | 0.196 MHz |
| ss_hot | 1.60 dB at 335 MHz | 0.57 dB at 224 MHz | 0.12 dB at 4 MHz | 789 MHz | 519 MHz | 339.8 MHz | 0.204 MHz |
| ff_cold | 1.69 dB at 473 MHz | 0.36 dB at 282 MHz | 0.27 dB at 7 MHz | 1105 MHz | 673 MHz | 411.1 MHz | 0.553 MHz |
| ff_hot | 1.59 dB at 447 MHz | 0.34 dB at 266 MHz | 0.20 dB at 6 MHz | 1083 MHz | 674 MHz | 411.9 MHz | 0.406 MHz |

At maximum gain the largest gain lies inside the band, at 4 to 7 MHz, where the response is 0.1 to 0.3 dB above its 50 MHz value. The definition counts it, because it covers the whole sweep. The bandwidth moves by 2.4 to 2.7 times across the control range.

## Cause

The degeneration capacitor (26u squares, 1 pF) puts the zero near 400 MHz, which was chosen for the bandwidth at maximum gain on the extracted core (doc/notes/vga_core-bandwidth-floorplan.md). Toward the low-gain end the NMOS loads take over the output conductance, so the node poles rise, and the fixed zero lifts the response before they roll it off.

## Fix

The row stays listed in signoff/pending until the repair. Either the zero must follow the setting (part of the degeneration capacitor switched, or tuned from vcn), or the 0.5 dB must be reached with less degeneration and the bandwidth at maximum gain recovered elsewhere.

## Cost

The three sweeps take 26.0 s of CPU at tt and 37.6 s at ss_cold (user and system time of `signoff sim`), against 12.3 s and 16.6 s for the earlier deck, which swept 0.9 V alone (commit d3926c2). signoff/vga_core.toml runs the same deck for its core_bandwidth row, which still reads bw_mhz. Its whole run (`signoff run signoff/vga_core.toml -j 1` on e18bf78) ended SIGNOFF PASS and took 231 s of CPU, the ac bench at five corners nearly all of it.
