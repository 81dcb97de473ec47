# vga_top: floorplan and estimated wire loads

The analog top is planned as two rows. The drawn core lies along the bottom, and the three schematic blocks sit in a second row above it, so every inter-block net leaves a block's lower edge and runs down to the core's pins. The wire loads in cells/vga_top.spice, cells/vga_ctrl.spice, cells/vga_dcoc.spice and cells/vga_bias.spice come from this plan. They stand until each block and the top are drawn, when the extraction replaces them.

## Blocks

The core's size is that of its layout (build/vga_core.gds from layout/vga_core.py). The others are estimated from their device areas in the schematics: gate area times 2.5 for the transistors, body area times 2 for rppd and plate area times 1.2 for cap_cmim.

| Block | Devices (um2) | Size (um) | Place (x, y of the lower left corner, um) |
|---|---|---|---|
| vga_core | drawn | 437.7 x 57.7 | 0, 0 |
| vga_bias | MOS 711, rppd 215, MIM 100 | 45 x 62 | 0, 62 |
| vga_ctrl | MOS 4196, rppd 1654, MIM 4708 | 300 x 65 | 50, 62 |
| vga_dcoc | MOS 434, rppd 120, MIM 1860 | 62 x 63 | 355, 62 |

The analog top is then about 438 x 128 um. The bias sits over the core's left end, where the core has its bias, control and feedback pins (inp, inn, vcn, vcp, nbias and trim_rcv near x = 20 um, fbp, fbn, vcm, pbias and en near x = 95 um). The generator follows it, with its vcn and vcp output stages and the V_CM reference at its left edge. The offset loop sits at the right, past the end of the core's output tracks (thru2, up to about x = 320 um), so the outputs reach it over a short run and the long run is on fbp and fbn, which carry 1.4 pF of integrating capacitance each.

## Metal

Inter-block nets are routed on Metal3 at 0.3 um width with a quiet neighbour 1 um away on each side, and block-internal nets on Metal2 in the same geometry. The high-capacitance variant of the kit's Magic extraction rules ($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, variants hrhc and lrhc) gives, in aF/um2 and aF/um:

| Layer | Area | Perimeter (fringe) | Sidewall at 1 um | Per um of a 0.3 um line |
|---|---|---|---|---|
| Metal2 | 19.561 | 38.041 | 45.307 / (1 - 0.032) | 0.18 fF |
| Metal3 | 13.001 | 34.328 | 41.742 / (1 - 0.044) | 0.16 fF |

The per-um figure is the area term times the width, plus the fringe on both edges and the sidewall to both neighbours. The high-capacitance rules are used at every corner, because a wire load that is too small hides lost phase margin.

## Inter-block nets

| Net | Route | Length (um) | Load |
|---|---|---|---|
| vcn | generator's left edge to the core's pin | 50 | 8 fF |
| vcp | generator's left edge to the core's pin | 50 | 8 fF |
| vcm | generator's reference to the core's pin | 60 | 10 fF |
| nbias | bias to the core and the generator, then along the gap to the offset loop | 390 | 62 fF |
| pbias | bias to the core, the generator and the offset loop | 425 | 68 fF |
| outp, outn | end of the core's output tracks up to the offset loop | 60 each | 10 fF each |
| fbp, fbn | offset loop back to S1's feedback pair | 280 each | 45 fF each |
| en | pin to all four blocks | 450 | 72 fF |

Each load is put on the driving side of its net (the generator's vcn and vcp, the offset loop's fbp and fbn), because the stability bench breaks each loop at the receiving pin. fast and bias_ok join a single block to the macro and are left to the macro's routing. S1's trim net lies inside the drawn core and carries its extracted wiring.

## Block-internal nodes

Each high-impedance node inside the schematic blocks gets the Metal2 load of its estimated run, 2 to 10 fF. In vga_ctrl these are the regulator's output gpass and the pass device's source xt, the converter's d2, aa, g1, g3 and outc, the cascode bias vcas, the replica's outr, s3 and its vcn and vcp gate lines, the first-stage outputs oa and o1 and the nulling resistors' nodes. In vga_dcoc they are the folding nodes, both common-mode gate lines, vcasp, vref, the mirror gate line and the input pair's tail, and in vga_bias the mirror gate lines pgate and ngate, the cascode line, the eight-fold side's drain and the detector nodes idle and run. The comments beside each CW element in the cells give its run.

## Effect of the wire loads

The loads are capacitance only, so the DC state does not move (headroom bench at tt, every figure the same with and without them, commit 6ae9962 against d3926c2). The largest effect is on the outputs, where 10 fF a side joins the 200 fF sampler.

| Figure | Without | With |
|---|---|---|
| ac bw_mhz at ss_cold | 329.78 | 327.84 |
| ac fl_mhz at ss_cold | 0.1958 | 0.1902 |
| ac peaking_db at ss_cold | 0.087 | 0.085 |
| stability pm_deg at tt | 53.69 | 53.62 |
| largest change of a loop's margin at tt | | 0.76 degrees (converter, vctrl 0.9 V) |
| supply_step time_us at tt, 50 ns windows | 0.55 | 0.55 |

The ac figures come from the ac bench at ss_cold (commit d3926c2 without, 4049306 with), the stability figures from the stability bench at tt on 4049306 with and without the loads, and the supply_step figures from the first version of that bench at tt, which stepped its windows by half a period. All are on the extracted core with the other blocks from their schematics. The margins and settling times with the loads at every corner are in doc/notes/stability-every-loop.md and doc/notes/supply-step.md.
