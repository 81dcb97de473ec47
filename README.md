# medley-gain

medley-gain is a dB-linear variable gain amplifier in IHP SG13G2, a hard macro for the analog front end of a multi-lane optical receiver. It sits after the transimpedance stage, takes a DC-coupled differential input through 50 ohm per side and drives a 200 fF sampler on each output. One control pin sets the gain on a dB-linear law. The amplifier powers down between bursts and wakes to a settled gain and offset.

The gain stages are a cascade of identical gate-tuned unit cells. Each cell is a degenerated NMOS pair whose output conductance is shared between resistors, an NMOS follower load tuned by vcn and a PMOS current load tuned by vcp. The gain follows the share of the conductance taken by the NMOS loads, which the control-voltage generator sets on an exponential law. An offset-cancellation loop is closed around the cascade, a beta multiplier biases every block, and a small sequencer holds the offset loop in a fast-settle mode after enable and then releases it.

## Block diagram

```
            50 ohm/side
 inp/inn ----------------> [S1 vga_cell_os] --> [S2 2 x vga_cell] --> [S3 4 x vga_cell] --+--> outp/outn
                               ^  fbp/fbn                                                 |    200 fF/side
                               |                                                          |
                               +------------- [vga_dcoc  gm-C low-pass] <-----------------+
                                                     ^ fast
 vctrl ---> [vga_ctrl] --vcn, vcp--> every cell       |
 en ------> [vga_bias] --nbias, pbias, ok--> every block, sequencer reset
 en, clk -> [vga_seq (SystemVerilog)] ----------------+--> ready
```

| Block | File | Contents |
|---|---|---|
| vga_core | cells/vga_core.spice, layout/vga_core.py | the cascade: S1 (vga_cell_os, two unit halves with the offset feedback pair and its own common-mode servo), S2 (two vga_cell) and S3 (four vga_cell), with the enable inverter, the NMOS-load rail switch and the inter-stage clamps. The unit cell vga_cell is a degenerated pair on split tails with switched R_L, R_D in two halves, NMOS follower and PMOS current loads, neutralisation and degeneration capacitors. The layout script draws the core from the kit's PCells |
| vga_ctrl | cells/vga_ctrl.spice | control-voltage generator: attenuator, exponential converter, replica NMOS load (vcn), replica half-cell and servo (vcp) |
| vga_dcoc | cells/vga_dcoc.spice | offset loop: weak-inversion OTA with common-mode feedback on cap_cmim, 16 times its current in fast mode |
| vga_bias | cells/vga_bias.spice | weak-inversion beta multiplier with start-up and a start-up detector |
| vga_top | cells/vga_top.spice | analog top |
| vga_macro | cells/vga_macro.spice | macro: the analog top with the sequencer in d_cosim and kit buffers on its outputs |
| vga_seq | rtl/vga_seq.sv | wake-up sequencer |

Every block uses only sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim. Devices are sized from the gm/ID tables that `make gmid` builds in ngspice from the kit (scripts/gmid.py).

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | DC-coupled differential input, common mode 0.60 to 0.70 V |
| outp, outn | output | differential output, for 200 fF per side |
| vctrl | input | gain control, rising gain, dB-linear from 0.1 to 0.9 V at 1.2 V. The control is ratiometric, so the range scales with vdd (0.083 vdd to 0.75 vdd). Any level from 0 to vdd is allowed |
| en | input | 1 enables the amplifier, asynchronous |
| clk | input | 50 MHz sequencer clock |
| ready | output | 1 once the wake-up count is done |
| vdd, vss | supply | 1.08 to 1.32 V |

The clock must run while en is 1. Without it fast stays 1 and the offset loop stays in its fast-settle mode, with its lower corner near 8 MHz.

## Sequencer

| Event | Action |
|---|---|
| en low, or the bias start-up detector low | counter and ready cleared at once, fast set |
| en and the detector both high | release passes through two flip-flops |
| 32 clock cycles after the release (0.64 us) | fast falls |
| 90 clock cycles after the release (1.8 us) | ready rises |

## Results

The table below is spec/table.md of the `make` run of commit 5b9156c on 2026-12-22, in a clean clone. Every transistor figure comes from the schematic with estimated wire loads (no layout is drawn yet), and the status column says so. The sequencer rows come from its Icarus bench. Rows that are missed or not measured stand in `signoff/pending` with their reasons, and doc/notes records the design failures behind them.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| dB-linear gain span over the control range | at least 18 | 16.743 | dB | ff_hot | 16.743 | 23.288 | missed on the schematic |
| gain at the maximum-gain end of the span | at least 16 | 15.38 | dB | ff_hot | 15.38 | 19.04 | missed on the schematic |
| largest gain error from the best-fit line in dB over the span | at most 1 | 2.9839 | dB | ss_cold | 0.2791 | 2.9839 | missed on the schematic |
| upper -3 dB bandwidth at maximum gain | at least 300 | 393.71 | MHz | ss_cold | 393.71 | 488.74 | met on the schematic |
| output 1 dB compression at maximum gain | at least 250 | 483.49 | mVppd | ss_cold | 483.49 | 691 | met on the schematic |
| input-referred noise at 10 MHz, maximum gain, offset loop released | at most 15 | 8.2357 | nV/rtHz | ss_hot | 5.9604 | 8.2357 | met on the schematic |
| lower -3 dB corner at maximum gain, offset loop released | at most 2 | 0.5426 | MHz | ff_cold | 0.1914 | 0.5426 | met on the schematic |
| enable to gain within 0.5 dB of final and output offset within 20 mV, at the bottom, middle and top of the control range | at most 2 | 1.97 | us | ss_cold vctrl=0.5 | 0.18 | 1.97 | met on the schematic |
| wake-up under the fixed-seed mismatch run, untrimmed | at most 2 | 1.57 | us | tt vctrl=0.1 sample 4 | 0.17 | 1.57 | met on the schematic |
| supply power with the amplifier enabled | at most 3.6 | 2.4419 | mW | tt | 2.4419 | 2.4419 | met on the schematic |
| supply current with the amplifier disabled | no limit | 40.695 | uA | ff_hot | 40.695 | 40.695 | measured on the schematic (stretch) |
| smallest tail drain-source voltage over the whole control range | at least 100 | 156.47 | mV | ss_cold | 156.47 | 156.47 | met on the schematic |
| transient gain at maximum control after wake-up, whole macro | at least 16 | 17.805 | dB | tt | 17.805 | 17.805 | met on the schematic |
| transient gain at maximum control after wake-up, whole macro | at least 16 | 15.432 | dB | ff_hot | 15.432 | 19.045 | missed on the schematic |
| smallest phase margin of every feedback loop, offset loop in both modes | at least 45 |  | deg |  |  |  | not measured |
| bias start-up from enable and from a supply ramp, to within 5% of final | at most 1 | 0.1567 | us | ss_hot | 0.0821 | 0.1567 | met on the schematic |
| model gain against control voltage, against the transistors | at most 0.5 |  | dB |  |  |  | not measured |
| model third-order intermodulation, two 50 mVppd output tones near 100 and 110 MHz, maximum gain | at most -45 |  | dBc |  |  |  | not measured (stretch) |
| failed checks of the self-checking bench and the reset test | at most 0 | 0 | count | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 | count | tt | 0 | 0 | met |
| worst setup slack of the routed sequencer | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed sequencer | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations of the routed sequencer | at most 0 |  | count |  |  |  | not measured |
| dB-linear span under the fixed-seed mismatch run | at least 18 | 17.767 | dB | tt sample 6 | 17.767 | 22.862 | missed on the schematic |
| best-fit gain error under the fixed-seed mismatch run | at most 1 | 2.9756 | dB | tt sample 8 | 0.1473 | 2.9756 | missed on the schematic |

## Sign-off and tests

The project needs the `signoff` command on PATH, along with ngspice 45, Icarus Verilog and Python 3 with numpy and pytest. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which holds everything that is not met or not built yet.

Two commands do the whole set-up and run on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make` | compiles the sequencer for d_cosim and runs the main job, `signoff run` on every configuration in signoff/ |
| `make test` | runs the pytest suite of the measurement code, then `signoff run` on every configuration |

`.ci/run` installs what is missing and calls `make test`. A whole run took 11 min 41 s on 8 cores for the run above, and `.ci/run` on a clean clone with an empty HOME took 12 min 57 s.

`signoff sim signoff/vga.toml BENCH --corner tt` runs one bench at one corner while you work. `make gmid` rebuilds the gm/ID tables in build/gmid.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | review findings on the plan, their fixes and the rows that cover them |
| doc/notes/ | design failures met, with their causes and fixes, and figures recorded outside CI |
