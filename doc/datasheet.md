# medley-gain variable gain amplifier

medley-gain is a dB-linear variable gain amplifier for the analog front end of a multi-lane optical receiver, delivered as a hard macro in IHP SG13G2. You drive it from the transimpedance stage through 50 ohm per side, and it drives the next stage's sampler, 200 fF per side. One control pin sets the gain over more than 18 dB on a dB-linear law, with at least 300 MHz of bandwidth at maximum gain. Between bursts you power it down with en, and it wakes to a settled gain and offset in under 2 us.

The gain comes from a DC-coupled cascade of three stages built from one gate-tuned unit cell: S1, two halves of the unit cell with a lighter degeneration resistor, the offset feedback pair and a common-mode servo of their own, then S2 of two unit cells and S3 of four. Each cell's NMOS and PMOS loads are tuned by the complementary voltages vcn and vcp, which the control-voltage generator derives from vctrl. An offset-cancellation loop around the cascade removes the input offset, a beta-multiplier biases every block, and a small sequencer holds the offset loop in a fast-settle mode after enable and then releases it.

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

The gain rises with vctrl on a dB-linear law from 0.1 to 0.9 V at a 1.2 V supply, which is 0.083 vdd to 0.75 vdd, so the law follows the supply. At 1.2 V and tt the gain runs from -4.50 dB to 19.03 dB, 23.5 dB over 0.8 V (gain bench, the `.ci/run` of d044bf4 on a clean clone, extracted core). After a step between any two of 0.1, 0.5 and 0.9 V from a settled level, the gain is within 0.5 dB of its settled value at the new level in 1.24 us or less at every corner, the slowest being the step from 0.9 to 0.1 V at ss_cold (control_step row, same run).

vctrl drives a divider of eight rppd units to vss, so the pin's input resistance is 391 kohm at tt and 350 to 435 kohm over the kit's resistor corners and -20 to 85 C. With en low the divider's switch is open and the pin draws no current. A source resistance R_s in series with vctrl scales the control voltage by 1 - R_s/(R_in + R_s), which moves the gain at the top of the range by the law's slope times that share of vctrl. The steepest law, 33.3 dB/V at ss_cold with vctrl at 0.81 V, and the smallest R_in of 350 kohm give 0.1 dB at R_s of 1.3 kohm, so drive vctrl from 1.3 kohm or less for 0.1 dB of law error. The error scales the control axis, so it changes the span and not the best-fit error. These figures are calculated from the rppd unit's resistance at each corner (48.9 kohm at tt) and the gain bench's spans in the `.ci/run` of d044bf4 on a clean clone.

![Gain against vctrl at the five corners](gain_vs_vctrl.png)

## Enable and wake-up

en powers the analog blocks directly. Every branch has its own enable switch, so with en low the macro draws only leakage. The sequencer holds the offset loop in its fast mode after enable and releases it on a count of the clock:

| Event | What happens |
|---|---|
| en low, or the bias start-up detector low | counter and ready cleared at once, offset loop set to fast mode |
| en and the detector both high | the release passes through two flip-flops |
| 32 clock cycles after the release (0.64 us) | offset loop released to its normal low corner |
| 90 clock cycles after the release (1.8 us) | ready rises |

With a 10 mV differential input offset, the gain is within 0.5 dB of its settled value and the output offset within 20 mV no later than 1.64 us after en rises, at any corner and control level (wake rows, the `.ci/run` of d044bf4 on a clean clone, extracted core). The settled value is the small-signal gain of the same circuit with en high and the offset loop released. The slowest case is ss_cold at vctrl 0.1 V, and at the top of the range it takes 1.28 us at ss_cold. The offset of the other sign gives the same 1.64 us at ss_cold and vctrl 0.1 V. ready rises 0.45 us or more after that in every case run: every corner and level, the ten mismatch samples at vctrl 0.1 and 0.9 V, and both restarts below. In those cases ready marks an amplifier that has already settled.

An en-low pulse restarts the whole sequence. After a 100 ns pulse inside the fast window the amplifier wakes in 1.16 us at ss_cold and vctrl 0.5 V, and after a 10 ns pulse on a settled amplifier in 1.52 us at ss_cold and vctrl 0.1 V, against 1.64 us from a full power-down there (restart rows, same run). Pulses shorter than 10 ns were not run. If the clock stops, the offset loop stays in its fast-settle mode, at 16 times its released current, so its lower corner stays high.

![Wake-up at tt, vctrl 0.5 V](wake_tt.png)

## Performance

Every figure below is the worst over the five corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -20 C) and ff_hot (1.32 V, 85 C), which pair the kit's transistor corners with matched passive corners. Every figure comes from the `.ci/run` of d044bf4 on a clean clone. The crossings of slow transistors with fast passives, run outside CI, keep the maximum gain at 16.22 dB at 1.08 V and 85 C and 16.51 dB at 1.08 V and -20 C. At 1.32 V and -20 C that crossing's gain sweep does not converge and gives no figure, and it is listed in signoff/pending (doc/notes/crossings.md). In its analog benches the drawn core is simulated from its extracted layout (capacitance only) and the other blocks from their schematics with estimated wire loads. Mismatch rows use ten fixed-seed samples at tt. The model rows compare the model with that same transistor netlist, and the flow rows time the routed sequencer.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| span | at least 18 dB | 22.4045 dB | ss_hot | extracted core |
| gain_max | at least 16 dB | 17.4285 dB | ss_hot | extracted core |
| gain_error | at most 1 dB | 0.3331 dB | ss_hot | extracted core |
| bandwidth | at least 300 MHz | 319.02 MHz | ss_cold | extracted core |
| p1db | at least 250 mVppd | 418.44 mVppd | ss_cold | extracted core |
| noise | at most 15 nV/rtHz | 7.88961 nV/rtHz | ss_hot | extracted core |
| low_corner | at most 2 MHz | 0.5152 MHz | ff_cold | extracted core |
| wake | at most 2 us | 1.64 us | ss_cold vctrl=0.1 | extracted core |
| wake_mismatch | at most 2 us | 1.2 us | tt vctrl=0.9 sample 9 | extracted core |
| power | at most 3.6 mW | 2.93542 mW | tt | extracted core |
| powerdown_current | reported | 1.71625 uA | ff_hot | extracted core |
| tail_headroom | at least 100 mV | 162.825 mV | ss_cold | extracted core |
| function_typical | at least 16 dB | 19.04 dB | tt | extracted core, whole macro |
| function | at least 16 dB | 17.408 dB | ss_hot | extracted core, whole macro |
| stability | at least 45 deg | 51.58 deg | ff_cold | extracted core |
| startup | at most 1 us | 0.3223 us | ss_hot | schematic bias with the analog top as its load |
| model_agreement | at most 0.5 dB | 0.256 dB | ss_cold | model against the extracted core |
| im3 | at most -45 dBc (stretch) | -56.96 dBc | ss_cold | model |
| sequencer_bench | at most 0 | 0 | tt | Icarus, and d_cosim around the model |
| sequencer_unknown | at most 0 | 0 | tt | Icarus, and d_cosim around the model |
| sequencer_setup_slack | at least 0 ns | 11.226 ns | slow and fast Liberty corners | routed sequencer |
| sequencer_hold_slack | at least 0 ns | 0.096 ns | slow and fast Liberty corners | routed sequencer |
| sequencer_route | at most 0 | 0 | slow and fast Liberty corners | routed sequencer |
| span_mismatch | at least 18 dB | 21.2581 dB | tt sample 6 | extracted core |
| gain_error_mismatch | at most 1 dB | 0.722 dB | tt sample 6 | extracted core |
| gain_max_mismatch | at least 16 dB | 18.5659 dB | tt sample 4 | extracted core |
| control_step | at most 1.35 us | 1.24 us | ss_cold | extracted core |
| supply_step | at most 0.5 us | 0.64 us (missed, pending) | ss_hot | extracted core |
| wake_restart | at most 2 us | 1.16 us | ss_cold vctrl=0.5 | extracted core |
| wake_restart_short | at most 2 us | 1.52 us | ss_cold enable_us=4 low_ns=10 vctrl=0.1 | extracted core |
| wake_offset_negative | at most 2 us | 1.64 us | ss_cold offset_mv=-10 vctrl=0.1 | extracted core |
| ready_after_wake | at least 0 us | 0.4458 us | ss_cold vctrl=0.1 | extracted core |
| ready_after_wake_mismatch | at least 0 us | 0.8051 us | tt vctrl=0.9 sample 9 | extracted core |
| ready_after_restart | at least 0 us | 0.9275 us | ss_cold vctrl=0.5 | extracted core |
| ready_after_restart_short | at least 0 us | 0.4955 us | ss_cold enable_us=4 low_ns=10 vctrl=0.1 | extracted core |
| current_balance | at least 10 % | 25.2574 % | ss_cold | extracted core |
| law_span | at least 6 dB | 7.4078 dB | ss_hot | schematic, one unit cell on the generator |
| law_error | at most 0.33 dB | 0.0895 dB | ss_cold | schematic, one unit cell on the generator |
| peaking | at most 0.5 dB | 1.269 dB (missed, pending) | ff_cold | extracted core |
| core_bandwidth | at least 300 MHz | 319.02 MHz | ss_cold | extracted core alone (signoff/vga_core.toml) |

Noise, low corner, wake-up and power are specified on schematic transistors and are shown here with the extracted core in place, which is the harder case. The routed sequencer is checked without the kit's chip-level density rules, which apply after fill on the assembled chip (doc/notes/sequencer-flow.md). A short two-tone transient of the transistor amplifier at tt gave -66.2 dBc against the model's -64.2 dBc (doc/notes/model-im3.md, outside CI).

## Frequency response

The bandwidth at maximum gain is 319.0 MHz at the worst corner. Below maximum gain the bandwidth rises, and the response peaks above the 50 MHz gain, because the degeneration zero is placed for maximum gain while the node poles rise as the NMOS loads take over. The peaking row (0.5 dB at most) is missed at vctrl 0.1 V at every corner, and stands in signoff/pending. Peaking is the largest gain above the 50 MHz gain over the whole sweep (ac bench, the `.ci/run` of d044bf4 on a clean clone, extracted core):

| Corner | 0.1 V | 0.5 V | 0.9 V | Bandwidth 0.1 / 0.5 / 0.9 V |
|---|---|---|---|---|
| tt | 1.23 dB | 0.32 dB | 0.20 dB | 858 / 553 / 367.1 MHz |
| ss_cold | 1.11 dB | 0.29 dB | 0.14 dB | 732 / 470 / 319.0 MHz |
| ss_hot | 1.14 dB | 0.37 dB | 0.14 dB | 721 / 484 / 329.4 MHz |
| ff_cold | 1.27 dB | 0.24 dB | 0.28 dB | 1017 / 630 / 401.2 MHz |
| ff_hot | 1.16 dB | 0.22 dB | 0.21 dB | 989 / 631 / 402.1 MHz |

![Frequency response at maximum gain](ac_max_gain.png)

## Large signal

Output compression and third harmonic below maximum gain come from a stepped 10 MHz tone at each control level (p1db bench, the `.ci/run` of d044bf4 on a clean clone, extracted core). Compression is in mVppd at the output, and the third harmonic is in dBc at 100 mVppd of output. These figures have no limit. Below maximum gain the gain first expands with level and then compresses, so there the 1 dB point is where the output saturates. At maximum gain the NMOS follower loads carry the generator's small standing current, so they clip the low side of the swing earlier than a load held fully off would (doc/notes/vga_ctrl-top-of-range-and-short-restart.md). The method was cross-checked at tt against FFTs of steady single-level records (doc/notes/large-signal-three-levels.md).

| Corner | P1dB 0.1 V | P1dB 0.5 V | P1dB 0.9 V | HD3 0.1 V | HD3 0.5 V | HD3 0.9 V |
|---|---|---|---|---|---|---|
| tt | 652 | 739 | 550 | -25.4 | -35.9 | -59.6 |
| ss_cold | 362 | 508 | 418 | -22.8 | -33.4 | -55.6 |
| ss_hot | 625 | 724 | 561 | -27.3 | -38.4 | -59.6 |
| ff_cold | 670 | 765 | 519 | -23.5 | -33.5 | -57.8 |
| ff_hot | 689 | 663 | 478 | -27.8 | -38.6 | -57.0 |

![Compression and third harmonic against vctrl](large_signal_vs_vctrl.png)

## Supply steps

A 100 mV supply step in 10 ns (up from 1.08 V, down from 1.32 V, up from 1.2 V) moves the gain, and the table gives the time until it stays within 0.5 dB of its value at the new supply, with the offset loop released (supply_step bench, the `.ci/run` of d044bf4 on a clean clone, extracted core). The supply_step row (0.5 us at most) is missed at vctrl 0.1 V at ss_hot and stands in signoff/pending. The ring is the joint mode of the generator's vcn loop and vcp servo (doc/notes/supply-step.md).

| Corner | supply_step 0.1 V | 0.9 V |
|---|---|---|
| tt | 0.48 us | 0.19 us |
| ss_cold | 0.26 us | 0.27 us |
| ss_hot | 0.64 us | 0.23 us |
| ff_cold | 0.39 us | 0.04 us |
| ff_hot | 0.44 us | 0.23 us |

## Power-down

With en low every branch is open and the supply current is leakage, 1.72 uA at ff_hot (pd bench, the `.ci/run` of d044bf4 on a clean clone, extracted core). `make pd-blocks` splits it by block (doc/notes/powerdown-current.md). The inter-stage nodes are clamped to vss, so no tail sees the whole supply. Note that the macro still needs its clock to run after en rises, because the offset loop is released by the count.

## Behavioural model

model/vga.va is a Verilog-A model of the analog top with the same pins as vga_top, compiled with OpenVAF by `make model`. It describes the generator's law with its standing load current at the top of the range, each stage's gain, pole and compression, the offset loop with its fast mode, the input noise and the supply current with en. Its parameters are fitted at each corner from block simulations, and its gain against vctrl agrees with the transistors within 0.26 dB at every corner (model bench, the `.ci/run` of d044bf4 on a clean clone). Use it for long records such as two-tone intermodulation, for which it gives -62.0 dBc at tt and -57.0 dBc at ss_cold at maximum gain with two 50 mVppd output tones at 100 and 110 MHz. The model settles within 0.1 us of enable, because it has no bias start-up and no generator or servo loops, so use the transistor figures above for wake-up. For the same reason its answer to a vctrl step is only the stages' poles, and the control_step row on transistors gives the settling.

doc/notes/model.md lists the parameters and where each comes from. The plot below is from the model bench of the same run.

![Model against transistors at the five corners](model_vs_transistors.png)

## Layout

The core (vga_core, the three stages with their loads) is drawn by layout/vga_core.py and measures 437.7 um by 57.7 um, as the script prints. In the same `.ci/run` of d044bf4 (signoff/vga_core.toml) it gave zero DRC errors with the kit's KLayout deck, matched its schematic in netgen's LVS, and its extraction alone gave core_bandwidth of 319.02 MHz at ss_cold. The generator, the offset loop, the bias and the sequencer are not drawn yet, and signoff/pending lists the three analog blocks.

![The drawn core](vga_core_layout.png)

## Plots

The PNG files in this folder are written by `make plots RUN="..."` (scripts/plots.py) from a whole sign-off run's records, and name that run. The ones here come from the `.ci/run` of d044bf4. The layout picture is written by `make layout-plot`.
