# medley-gain variable gain amplifier

medley-gain is a dB-linear variable gain amplifier for the analog front end of a multi-lane optical receiver, delivered as a hard macro in IHP SG13G2. You drive it from the transimpedance stage through 50 ohm per side, and it drives the next stage's sampler, 200 fF per side. One control pin sets the gain over more than 18 dB on a dB-linear law, with at least 300 MHz of bandwidth at maximum gain. Between bursts you power it down with en, and it wakes to a settled gain and offset in under 2 us.

The gain comes from a DC-coupled cascade of three stages built from one gate-tuned unit cell: S1, two unit halves with the offset feedback pair and a common-mode servo of their own, then S2 of two unit cells and S3 of four. Each cell's NMOS and PMOS loads are tuned by the complementary voltages vcn and vcp, which the control-voltage generator derives from vctrl. An offset-cancellation loop around the cascade removes the input offset, a beta-multiplier biases every block, and a small sequencer holds the offset loop in a fast-settle mode after enable and then releases it.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, DC-coupled, common mode 0.60 to 0.70 V |
| outp, outn | output | differential output, for 200 fF per side |
| vctrl | input | gain control, ratiometric to vdd, any level from 0 to vdd |
| en | input | asynchronous enable, active high. It drives about 1.8 pF of switch gates |
| clk | input | 50 MHz sequencer clock |
| ready | output | high once the wake-up count is complete |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operating conditions

| Condition | Range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| input common mode | 0.60 to 0.70 V |
| source impedance | 50 ohm per side |
| load | 200 fF per side |
| clock | 50 MHz, running whenever en is high |

## Gain control

The gain rises with vctrl on a dB-linear law from 0.1 to 0.9 V at a 1.2 V supply, which is 0.083 vdd to 0.75 vdd, so the law follows the supply. At 1.2 V and tt the slope is about 29.6 dB/V and the gain runs from about -5.6 dB to 18.2 dB. After a step between any two of 0.1, 0.5 and 0.9 V the gain is within 0.5 dB of its final value in 1.32 us or less at every corner.

![Gain against vctrl at the five corners](gain_vs_vctrl.png)

## Enable and wake-up

en powers the analog blocks directly. Every branch has its own enable switch, so with en low the macro draws only leakage. The sequencer holds the offset loop in its fast mode after enable and releases it on a count of the clock:

| Event | What happens |
|---|---|
| en low, or the bias start-up detector low | counter and ready cleared at once, offset loop set to fast mode |
| en and the detector both high | the release passes through two flip-flops |
| 32 clock cycles after the release (0.64 us) | offset loop released to its normal low corner |
| 90 clock cycles after the release (1.8 us) | ready rises |

The gain is within 0.5 dB of its final value and the output offset within 20 mV no later than 1.62 us after en rises, at any corner and control level, so ready rising marks an amplifier that has already settled. An en-low pulse of any length restarts the whole sequence, and the amplifier then wakes as fast as from a full power-down. If the clock stops, the offset loop stays in fast mode, where its lower corner is near 8 MHz.

![Wake-up at tt, vctrl 0.5 V](wake_tt.png)

## Performance

Every figure below holds from 1.08 to 1.32 V and from -20 to 85 C, at the five corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -20 C) and ff_hot (1.32 V, 85 C). Every figure comes from the whole `.ci/run` of commit 4e2bc49 on a clean clone, which ended SIGNOFF PASS for both configurations. In its analog benches the drawn core is simulated from its extracted layout (capacitance only) and the other blocks from their schematics. Mismatch rows use ten fixed-seed samples at tt. The model rows compare the model with that same transistor netlist, and the flow rows time the routed sequencer.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| span | at least 18 dB | 22.73 dB | ss_hot | extracted core |
| gain_max | at least 16 dB | 16.61 dB | ss_hot | extracted core |
| gain_error | at most 1 dB | 0.39 dB | ss_hot | extracted core |
| bandwidth | at least 300 MHz | 329.8 MHz | ss_cold | extracted core |
| p1db | at least 250 mVppd | 484.6 mVppd | ss_cold | extracted core |
| noise at 10 MHz | at most 15 nV/rtHz | 8.84 nV/rtHz | ss_hot | extracted core |
| low_corner | at most 2 MHz | 0.554 MHz | ff_cold | extracted core |
| wake | at most 2 us | 1.61 us | ss_cold, vctrl 0.1 V | extracted core |
| wake_mismatch | at most 2 us | 1.35 us | tt, vctrl 0.9 V, sample 3 | extracted core |
| wake_restart | at most 2 us | 1.06 us | ss_cold, vctrl 0.5 V | extracted core |
| control_step | at most 1.35 us | 1.32 us | ss_hot, 0.1 to 0.9 V | extracted core |
| power | at most 3.6 mW | 2.93 mW | tt | extracted core |
| powerdown_current | reported | 1.72 uA | ff_hot | extracted core |
| tail_headroom | at least 100 mV | 162.8 mV | ss_cold | extracted core |
| current_balance | at least 10% | 25.4% | ss_cold | extracted core |
| stability | at least 45 deg | 51.7 deg | ss_cold | extracted core |
| startup | at most 1 us | 0.32 us | ss_hot | schematic (bias) |
| function_typical | at least 16 dB | 17.93 dB | tt | extracted core, whole macro |
| function | at least 16 dB | 16.30 dB | ss_hot | extracted core, whole macro |
| span_mismatch | at least 18 dB | 21.95 dB | tt, sample 4 | extracted core |
| gain_max_mismatch | at least 16 dB | 17.66 dB | tt, sample 9 | extracted core |
| gain_error_mismatch | at most 1 dB | 0.67 dB | tt, sample 1 | extracted core |
| law_span | at least 6 dB | 7.48 dB | ss_hot | schematic, one unit cell on the generator |
| law_error | at most 0.33 dB | 0.097 dB | ff_hot | schematic, one unit cell on the generator |
| core_bandwidth | at least 300 MHz | 329.8 MHz | ss_cold | extracted core alone |
| model_agreement | at most 0.5 dB | 0.21 dB | ff_cold | model against extracted core |
| im3 | -45 dBc, stretch | -58.97 dBc | ss_cold | model |
| sequencer_bench | 0 failures | 0 | tt | Icarus, and d_cosim around the model |
| sequencer_unknown | 0 unknown outputs | 0 | tt | Icarus, and d_cosim around the model |
| sequencer_setup_slack | at least 0 ns | 11.23 ns | slow corner | routed sequencer |
| sequencer_hold_slack | at least 0 ns | 0.096 ns | fast corner | routed sequencer |
| sequencer_route | 0 violations | 0 | | routed sequencer, density rules left out |

Noise, low corner, wake-up and power are specified on schematic transistors and are shown here with the extracted core in place, which is the harder case. The routed sequencer is checked without the kit's chip-level density rules, which apply after fill on the assembled chip (doc/notes/sequencer-flow.md). A short two-tone transient of the transistor amplifier at tt gave -66.2 dBc against the model's -64.2 dBc (doc/notes/model-im3.md, outside CI).

![Frequency response at maximum gain](ac_max_gain.png)

At the low-gain end the response peaks by up to 1.7 dB above the band, because the degeneration zero is placed for maximum gain.

## Power-down

With en low every branch is open and the supply current is leakage, 1.72 uA at ff_hot in the same run. The inter-stage nodes are clamped to vss, so no tail sees the whole supply. Note that the macro still needs its clock to run after en rises, because the offset loop is released by the count.

## Behavioural model

model/vga.va is a Verilog-A model of the analog top with the same pins as vga_top, compiled with OpenVAF by `make model`. It describes the generator's law, each stage's gain, pole and compression, the offset loop with its fast mode, the input noise and the supply current with en. Its parameters are fitted at each corner from block simulations, and its gain against vctrl agrees with the transistors within 0.21 dB at every corner. Use it for long records such as two-tone intermodulation, for which it gives -64.2 dBc at tt and -59.0 dBc at ss_cold at maximum gain with two 50 mVppd output tones at 100 and 110 MHz. The model settles within 0.1 us of enable, because it has no bias start-up and no generator or servo loops, so use the transistor figures above for wake-up. For the same reason its answer to a vctrl step is only the stages' poles, and the control_step row on transistors gives the settling.

doc/notes/model.md lists the parameters and where each comes from. The plot below is from the model bench of the same run.

![Model against transistors at the five corners](model_vs_transistors.png)

## Layout

The core (vga_core, the three stages with their loads) is drawn by layout/vga_core.py and measures 437.7 um by 57.7 um. It passes the kit's DRC and matches its schematic in LVS. The generator, the offset loop, the bias and the sequencer are not drawn yet.

![The drawn core](vga_core_layout.png)

## Plots

The PNG files in this folder are written by `make plots RUN="..."` (scripts/plots.py) from a whole sign-off run's records, and name that run. The layout picture is written by `make layout-plot`.
