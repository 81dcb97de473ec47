# Stability: every loop of the analog top, on its own wiring

The analog top's blocks and their wiring are one subcircuit, vga_top_open in cells/vga_top.spice. Each loop's driver and receiver are separate pins on it, and vga_top is that subcircuit with each driver tied to its receiver. The stability bench (benches/stability.sp) instantiates vga_top_open with a double-injection probe between each pair (python/vga_measure/loop.py), so it simulates the same wiring, wire loads included, as every other bench on the analog top. The DC state is unchanged: the gain bench at tt gave the same 41 gains to the last printed digit before and after the change (span 23.746 dB, maximum 18.183 dB, error 0.1136 dB, gain bench, tt, extracted core, commit 4049306 without the wire loads against d3926c2).

## Probes

| Loop | Driver pin | Receiver pin | Block pins | Levels |
|---|---|---|---|---|
| servo (vcp) | vcp | vcp_rcv, the replica's PMOS loads | vga_ctrl vcp, vcp_rcv | vctrl 0.1, 0.5, 0.9 V |
| vcn | vcn | vcn_rcv, the replica's NMOS loads, XMR3 and XCF | vga_ctrl vcn, vcn_rcv | 0.1, 0.5, 0.9 V |
| regulator (I_T) | gpass, the OTA's output with XCT | gpass_rcv, XMPS's gate | vga_ctrl gpass, gpass_rcv | 0.1, 0.5, 0.9 V |
| converter | d2, with XC2, XCM and XMCL | d2_rcv, XMPF's gate | vga_ctrl d2, d2_rcv | 0.1, 0.5, 0.9 V |
| trim (S1 common mode) | trim | trim_rcv | vga_core trim, trim_rcv | 0.1, 0.5, 0.9 V |
| cm (offset loop common mode) | cmfb | cmfb_rcv | vga_dcoc cm_drv, cm_rcv | 0.1 and 0.9 V, fast 0 and 1 |
| offset (differential) | fbp, fbn | fbp_rcv, fbn_rcv, S1's feedback pair | vga_core fbp, fbn | 0.1 and 0.9 V, fast 0 and 1 |

The control levels scale with the supply (vctrl = ratio x vdd, ratio 0.0833, 0.4167 and 0.75). The offset loop's differential gain is the cascade's gain times that of the OTA, so it is measured at the two ends of the control range, where the cascade's gain is lowest and highest. Its common-mode loop does not depend on the control level (the two levels give the same figure to 0.05 degrees), and it is measured at the same two levels. The bench prints pm_LOOP_LEVEL_deg for the 15 generator and S1 loops and pm_LOOP_MODE_LEVEL_deg for the 8 offset-loop cases, and pm_deg as the smallest. A loop whose margin cannot be measured (no unity crossing, positive feedback at the lowest frequency, a missing file) fails the bench after every other loop has been tried.

## Margins

Phase margins in degrees, stability bench with the estimated wire loads of doc/notes/vga_top-floorplan.md, extracted core and schematic blocks, commit 4049306.

| Loop, level | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| servo low | 53.8 | 52.5 | 54.6 | 52.2 | 52.5 |
| vcn low | 53.6 | 51.7 | 54.7 | 51.7 | 52.6 |
| regulator low | 91.5 | 91.3 | 92.7 | 90.4 | 91.5 |
| converter low | 101.1 | 101.6 | 100.9 | 102.3 | 100.1 |
| trim low | 100.1 | 100.1 | 109.6 | 105.1 | 106.7 |
| servo mid | 71.9 | 70.9 | 71.9 | 70.4 | 69.1 |
| vcn mid | 70.5 | 69.0 | 71.3 | 67.6 | 68.3 |
| regulator mid | 91.3 | 91.1 | 92.5 | 90.1 | 91.3 |
| converter mid | 95.0 | 94.9 | 98.1 | 93.0 | 95.1 |
| trim mid | 86.6 | 88.1 | 102.7 | 87.1 | 100.0 |
| servo high | 96.6 | 97.1 | 96.1 | 95.0 | 86.9 |
| vcn high | 81.1 | 87.2 | 85.2 | 72.8 | 75.5 |
| regulator high | 91.1 | 90.9 | 92.5 | 89.9 | 91.2 |
| converter high | 116.4 | 119.3 | 112.6 | 120.5 | 115.5 |
| trim high | 64.0 | 70.5 | 72.6 | 61.5 | 68.9 |
| cm released low | 80.5 | 82.4 | 81.8 | 78.7 | 78.2 |
| cm fast low | 67.3 | 72.8 | 71.3 | 62.5 | 64.8 |
| offset released low | 93.8 | 95.1 | 94.6 | 93.2 | 94.1 |
| offset fast low | 91.8 | 93.2 | 92.5 | 91.5 | 94.2 |
| cm released high | 80.5 | 82.4 | 81.8 | 78.7 | 78.2 |
| cm fast high | 67.3 | 72.8 | 71.2 | 62.5 | 64.8 |
| offset released high | 88.5 | 89.0 | 89.0 | 87.7 | 88.5 |
| offset fast high | 86.0 | 87.4 | 87.3 | 84.1 | 85.7 |
| smallest (pm_deg) | 53.6 | 51.7 | 54.6 | 51.7 | 52.5 |

Every loop holds the row's 45 degrees and the 50 degrees aimed at, at every corner and level. One run of the bench takes 355 s of CPU at tt, 403 s at ss_cold, 288 s at ss_hot, 1068 s at ff_cold (where each operating point goes through source stepping) and 278 s at ff_hot, 46 ac sweeps of 181 points each.

## Low-gain end

The smallest margins are those of the vcp servo and the vcn loop at vctrl 0.1 V (51.7 to 54.7 degrees), which cross next to each other, from about 1 MHz at ss_cold and 1.3 MHz at ss_hot to 1.7 MHz at tt and 2.3 MHz at the fast corners. The two loops that were not probed before have ample margin: the I_T regulator crosses between 7.8 and 13.4 MHz with 90 to 93 degrees at every level, and the converter's d2 to aa loop between 2.3 and 6.2 MHz with 93 degrees or more. Neither crosses at the frequency at which the gain rings after a supply step (doc/notes/supply-step.md). The wire loads moved no margin by more than 0.8 degrees at tt (stability bench at tt with and without them, commit 4049306).
