# Sequencer place and route

The sequencer (rtl/vga_seq.sv) synthesises to 35 cells, 11 of them flip-flops. `make flow` places and routes it in an 80 um core inside a 120 um die, where its 967 um² of cells after repair and clock tree synthesis take 16% of the core by the flow's count. The figures below are static timing of the routed layout, with parasitics extracted by OpenRCX from the routed wires. They are not simulated.

## Figures

| Figure | Slow corner (1.08 V, 125 C) | Fast corner (1.32 V, -40 C) | Row |
|---|---|---|---|
| Worst setup slack, recovery included | 11.226 ns | 11.618 ns | sequencer_setup_slack, 11.226 ns, met |
| Worst hold slack, removal included | 0.371 ns | 0.096 ns | sequencer_hold_slack, 0.096 ns, met |
| Detailed router DRC and antenna violations | | | 0 |
| KLayout markers, density rules left out | | | 0 |
| violations | | | sequencer_route, 0, met |

These come from `signoff sim signoff/vga.toml flow` on commit d95464f, which took 53 s of wall time. `make flow` on the same commit took 51 s, of which 48 s went to synthesis, placement and routing. Both ran on two threads while the machine carried other sign-off runs.

The worst setup path runs from bias_ok to the ready output, between the 4 ns input delay and the 4 ns output delay. The worst hold path is fast_q's own feedback through its OR gate at the fast corner. The flow repairs hold to a 0.1 ns margin before routing, and routing leaves 0.096 ns.

## Limits of the check

The platform's extraction rules hold one RC model, so both corners read the same parasitics. The two corners differ in their Liberty and in the 5% derate, not in wire RC. The flow's `make lvs` fails as installed and is not run, and the routed netlist is not simulated.

## Failures met

The first floorplan had a 50 um core, and the power grid step stopped with PDN-0185 (insufficient width, 49.44 um, to add straps on TopMetal1). The platform's grid places its TopMetal1 and TopMetal2 straps at a 75.6 um pitch from a 13.6 um offset, and the core was too narrow for them. The core is now 80 um wide, with 20 um to the die edge for the power ring.

The flow's own `drc` target runs the kit's minimal KLayout deck with its density rules, and gave 15 markers on the routed layout of commit d95464f. Every one is a density rule: the global densities of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 (AFil.g/g1, GFil.g, M1.j/k to M5.j/k, TM1.c/d, TM2.c/d) and the 800 um window coverage of Activ and Metal1 to Metal5 (AFil.g2/g3, M1Fil.h/k to M5Fil.h/k). Those rules apply to a whole chip after its fill, and a bare 120 um block cannot meet them. scripts/flow.sh therefore runs the same deck with densityRules=false, which keeps every other rule. The density rules are not met by this check, and must be met on the assembled chip after fill.
