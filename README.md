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

## Results

Every row of the specification and every project row, with its worst figure over the five corners (tt 1.2 V 27 C, ss_cold 1.08 V -20 C, ss_hot 1.08 V 85 C, ff_cold 1.32 V -20 C, ff_hot 1.32 V 85 C) and the mismatch samples. "Extracted core" means the drawn core simulated from its extraction (capacitance only) with the generator, the offset loop and the bias on their schematics with estimated wire loads. Every figure comes from the run named in the last column, the `.ci/run` of that commit on a clean clone with an empty HOME.

| Row | Limit | Worst | Corner | Source | Run |
|---|---|---|---|---|---|
| span | at least 18 dB | 22.4045 dB | ss_hot | extracted core | d044bf4 |
| gain_max | at least 16 dB | 17.4285 dB | ss_hot | extracted core | d044bf4 |
| gain_error | at most 1 dB | 0.3331 dB | ss_hot | extracted core | d044bf4 |
| bandwidth | at least 300 MHz | 319.02 MHz | ss_cold | extracted core | d044bf4 |
| p1db | at least 250 mVppd | 418.44 mVppd | ss_cold | extracted core | d044bf4 |
| noise | at most 15 nV/rtHz | 7.88961 nV/rtHz | ss_hot | extracted core | d044bf4 |
| low_corner | at most 2 MHz | 0.5152 MHz | ff_cold | extracted core | d044bf4 |
| wake | at most 2 us | 1.64 us | ss_cold vctrl=0.1 | extracted core | d044bf4 |
| wake_mismatch | at most 2 us | 1.2 us | tt vctrl=0.9 sample 9 | extracted core | d044bf4 |
| power | at most 3.6 mW | 2.93542 mW | tt | extracted core | d044bf4 |
| powerdown_current | reported | 1.71625 uA | ff_hot | extracted core | d044bf4 |
| tail_headroom | at least 100 mV | 162.825 mV | ss_cold | extracted core | d044bf4 |
| function_typical | at least 16 dB | 19.04 dB | tt | extracted core, whole macro | d044bf4 |
| function | at least 16 dB | 17.408 dB | ss_hot | extracted core, whole macro | d044bf4 |
| stability | at least 45 deg | 51.58 deg | ff_cold | extracted core | d044bf4 |
| startup | at most 1 us | 0.3223 us | ss_hot | schematic bias with the analog top as its load | d044bf4 |
| model_agreement | at most 0.5 dB | 0.256 dB | ss_cold | model against the extracted core | d044bf4 |
| im3 | at most -45 dBc (stretch) | -56.96 dBc | ss_cold | model | d044bf4 |
| sequencer_bench | at most 0 | 0 | tt | Icarus, and d_cosim around the model | d044bf4 |
| sequencer_unknown | at most 0 | 0 | tt | Icarus, and d_cosim around the model | d044bf4 |
| sequencer_setup_slack | at least 0 ns | 11.226 ns | slow and fast Liberty corners | routed sequencer | d044bf4 |
| sequencer_hold_slack | at least 0 ns | 0.096 ns | slow and fast Liberty corners | routed sequencer | d044bf4 |
| sequencer_route | at most 0 | 0 | slow and fast Liberty corners | routed sequencer | d044bf4 |
| span_mismatch | at least 18 dB | 21.2581 dB | tt sample 6 | extracted core | d044bf4 |
| gain_error_mismatch | at most 1 dB | 0.722 dB | tt sample 6 | extracted core | d044bf4 |
| gain_max_mismatch | at least 16 dB | 18.5659 dB | tt sample 4 | extracted core | d044bf4 |
| control_step | at most 1.35 us | 1.24 us | ss_cold | extracted core | d044bf4 |
| supply_step | at most 0.5 us | 0.64 us (missed, pending) | ss_hot | extracted core | d044bf4 |
| wake_restart | at most 2 us | 1.16 us | ss_cold vctrl=0.5 | extracted core | d044bf4 |
| wake_restart_short | at most 2 us | 1.52 us | ss_cold enable_us=4 low_ns=10 vctrl=0.1 | extracted core | d044bf4 |
| wake_offset_negative | at most 2 us | 1.64 us | ss_cold offset_mv=-10 vctrl=0.1 | extracted core | d044bf4 |
| ready_after_wake | at least 0 us | 0.4458 us | ss_cold vctrl=0.1 | extracted core | d044bf4 |
| ready_after_wake_mismatch | at least 0 us | 0.8051 us | tt vctrl=0.9 sample 9 | extracted core | d044bf4 |
| ready_after_restart | at least 0 us | 0.9275 us | ss_cold vctrl=0.5 | extracted core | d044bf4 |
| ready_after_restart_short | at least 0 us | 0.4955 us | ss_cold enable_us=4 low_ns=10 vctrl=0.1 | extracted core | d044bf4 |
| current_balance | at least 10 % | 25.2574 % | ss_cold | extracted core | d044bf4 |
| law_span | at least 6 dB | 7.4078 dB | ss_hot | schematic, one unit cell on the generator | d044bf4 |
| law_error | at most 0.33 dB | 0.0895 dB | ss_cold | schematic, one unit cell on the generator | d044bf4 |
| peaking | at most 0.5 dB | 1.269 dB (missed, pending) | ff_cold | extracted core | d044bf4 |
| core_bandwidth | at least 300 MHz | 319.02 MHz | ss_cold | extracted core alone (signoff/vga_core.toml) | d044bf4 |

Two project rows are missed and stand in signoff/pending with their causes: peaking (1.27 dB at vctrl 0.1 V, ff_cold) and supply_step (0.64 us at vctrl 0.1 V, ss_hot). The drawn generator, offset loop and bias are not built yet and are listed there as well, and so is the crossing of slow transistors with fast passives at 1.32 V and -20 C, where the gain bench's operating points near the top of the range do not converge (doc/notes/crossings.md). At the same crossing at 1.08 V the maximum gain is 16.22 dB at 85 C and 16.51 dB at -20 C, outside CI. Targets beyond the limits that are missed while the limit holds: the extracted bandwidth at ss_cold (319.0 MHz against 340 MHz) and the control step's 0.5 us aim (1.24 us, each step timed from a settled level against the settled gain). doc/datasheet.md gives the same figures with the curves.

## Blocks

| Block | File | Contents |
|---|---|---|
| vga_core | cells/vga_core.spice, layout/vga_core.py | the cascade: S1 (vga_cell_os, two halves of the unit cell with a lighter degeneration resistor, the offset feedback pair and its own common-mode servo), S2 (two vga_cell) and S3 (four vga_cell), with the enable inverter, the NMOS-load rail switch and the inter-stage clamps. The unit cell vga_cell is a degenerated pair on split tails with switched R_L, R_D in two halves, NMOS follower and PMOS current loads, neutralisation and degeneration capacitors. Every tail has an enable switch at its drain and every PMOS load one at its source, so each branch from vdd to vss is opened by en. The layout script draws the core from the kit's PCells |
| vga_ctrl | cells/vga_ctrl.spice | control-voltage generator: attenuator, exponential converter, replica NMOS load (vcn), replica half-cell and servo (vcp) |
| vga_dcoc | cells/vga_dcoc.spice | offset loop: weak-inversion OTA with common-mode feedback on cap_cmim, 16 times its current in fast mode |
| vga_bias | cells/vga_bias.spice | weak-inversion beta multiplier with start-up and a start-up detector |
| vga_top | cells/vga_top.spice | analog top: vga_top_open holds the four blocks, their wiring and the estimated wire loads, with each loop's driver and receiver on pins of their own, and vga_top ties each pair |
| vga_macro | cells/vga_macro.spice | macro: the analog top with the sequencer in d_cosim and kit buffers on its outputs |
| vga_seq | rtl/vga_seq.sv | wake-up sequencer |
| vga (model) | model/vga.va | Verilog-A behavioural model of vga_top, with the same pins; the model and im3 benches fit its parameters from block simulations at each corner (doc/notes/model.md) |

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

The clock must run while en is 1. Without it fast stays 1 and the offset loop stays in its fast-settle mode, at 16 times its released current, so its lower corner stays high.

## Sequencer

| Event | Action |
|---|---|
| en low, or the bias start-up detector low | counter and ready cleared at once, fast set |
| en and the detector both high | release passes through two flip-flops |
| 32 clock cycles after the release (0.64 us) | fast falls |
| 90 clock cycles after the release (1.8 us) | ready rises |

The sequencer bench (benches/sequencer.py) runs the self-checking testbench and reset test in Icarus, then the RTL in d_cosim around the behavioural model fitted at tt, and checks there that ready rises only after the model's gain and offset have settled, both after enable and after an en-low pulse (doc/notes/sequencer-model-bench.md). Run it with `signoff sim signoff/vga.toml sequencer --corner tt`.

## Sign-off and tests

The project needs the `signoff` command on PATH, along with ngspice 45, Icarus Verilog and Python 3 with numpy and pytest. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which holds everything that is not met or not built yet.

Two commands do the whole set-up and run on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make` | compiles the sequencer for d_cosim and the behavioural model, and runs the main job, `signoff run` on every configuration in signoff/ |
| `make test` | runs the pytest suite of the measurement code, then `signoff run` on every configuration |

`.ci/run` installs what is missing (gdstk for KLayout's Python among it) and calls `make test`. The drawn core needs KLayout's Python with the kit's PCells (`$PYTHON_EXE`), Magic and Netgen, which signoff runs. The whole `.ci/run` of commit d044bf4 on a clean clone with an empty HOME took 22.2 minutes on 8 cores (spec stage 1172 s, planted faults 118 s, the core's own configuration under a minute) and ended SIGNOFF OPEN for signoff/vga.toml, with the two pending rows as its only failures, and SIGNOFF PASS for signoff/vga_core.toml. The CPU time of every bench before and after the time steps, tones, node sets and solver were chosen is in doc/notes/ci-duration.md, and doc/notes/operating-points.md says how the operating points converge without ngspice's transient fallback.

| Target | What it does |
|---|---|
| `make model` | compiles model/vga.va with OpenVAF into build/vga.osdi |
| `make layout` | draws the core with layout/vga_core.py into build/vga_core.gds |
| `make layout-plot` | renders the layout into doc/vga_core_layout.png |
| `make plots RUN="..."` | draws the datasheet's plots from the last whole run in build/signoff/vga, naming the run RUN. It needs matplotlib (`python3 -m pip install matplotlib`), which CI does not use |
| `make crossings` | runs the blocks' shortest benches at the corner crossings of benches/crossings.toml and the gain and headroom benches at input common modes of 0.60 and 0.70 V, outside CI |
| `make gmid` | rebuilds the gm/ID tables in build/gmid |
| `make flow` | places and routes the sequencer with the kit's stock OpenROAD flow, into build/flow |
| `make im3-transistors` | runs the im3 bench on the model, then the same two-tone record on the whole top on transistors at tt, outside CI (doc/notes/model-im3.md) |
| `make nodesets` | rebuilds benches/nodesets.inc and benches/nodesets_open.inc from the analog top's operating points at the cold corners. Run it after a netlist or layout change |
| `make capacitor-sweep` | sweeps the neutralisation and degeneration capacitors on the extracted core at four corners and three control levels, outside CI (doc/notes/vga_core-bandwidth-floorplan.md) |
| `make pd-blocks` | splits the power-down current at ff_hot by block (doc/notes/powerdown-current.md) |
| `make p1db-fft` | cross-checks the compression point at tt by FFTs of steady records (doc/notes/p1db-cross-check.md) |
| `make s1-servo` | prints S1's common mode against vcm over the control range at the five corners (doc/notes/vga_core-s1-servo.md) |

`signoff sim signoff/vga.toml BENCH --corner tt` runs one bench at one corner while you work.

### Sequencer flow

`make flow` runs scripts/flow.sh, which takes rtl/vga_seq.sv through the OpenROAD-flow-scripts in `$FLOW_HOME` for the ihp-sg13g2 platform, from synthesis to a routed GDS. The design's files are in flow/ (config.mk, constraint.sdc, the track and global-routing set-up and timing.tcl). Every output goes to build/flow, and the tools run on two threads. clk is constrained at 50 MHz. en and bias_ok are asynchronous, so their hold and removal checks are false paths.

The flow repairs the design at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with a 5% derate on cells and nets. After routing, the script checks the GDS with the kit's minimal KLayout deck and times the extracted layout at both corners into reports/ihp-sg13g2/vga_seq/base/6_corner_timing.rpt. The deck's density rules are left out, because they apply to the whole chip after fill and not to a bare block. The flow's own `make lvs` fails as installed and is not run.

The flow bench (benches/flow.py) runs the same script and prints setup_slack_ns and hold_slack_ns, the worst over both corners, and violations, the router's DRC and antenna violations plus the KLayout markers. The sequencer_setup_slack, sequencer_hold_slack and sequencer_route rows judge them. Setup includes recovery checks and hold includes removal checks. Run it alone with `signoff sim signoff/vga.toml flow`. doc/notes/sequencer-flow.md gives its figures.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | review findings on the plan, their fixes and the rows that cover them |
| doc/notes/ | design failures met, with their causes and fixes, and figures recorded outside CI |
| doc/datasheet.md | the user guide: pins, operating conditions, sequence, every figure with its run, and the plots |
| doc/vga_core_layout.png | the drawn core, made by `make layout-plot` |
