# Behavioural model

model/vga.va describes the analog top (vga_top) in Verilog-A. It has the top's pins (inp, inn, outp, outn, vctrl, en, fast, bias_ok, vdd, vss), so a bench can swap one for the other. `make model` compiles it with OpenVAF into build/vga.osdi. It is continuous-time only: its integrators and poles are capacitors on internal nodes.

The model has no parameter set of its own. The model bench (benches/model.py), the two-tone bench (benches/im3.py) and the sequencer bench (benches/sequencer.py) simulate the blocks on transistors at their corner, fit every parameter from those results, and write the parameters on the model card next to the instances. ngspice takes Verilog-A parameters only on the `.model` line, not on the instance line, so each bench writes one card, which its instances share.

## Equations

The control ratio is r = vctrl/vdd, because the generator divides both vctrl and its knee from vdd.

| Part | Equation |
|---|---|
| Generator law | I_N = I_0 (exp(m (r_hi - r)) - 1), rounded to zero above r_hi, plus the standing load current I_floor that the generator leaves at the top of the range |
| vcn | the replica NMOS load carrying I_N with its source at vcm, from the load's EKV law |
| Load law | I_N = I_spec ln^2(1 + exp((vcn - V_T - n v)/(2 n U))) |
| vcp | the replica half-cell's balance at vcm: I_P = I_T,replica - g_L (vdd - vcm) - I_N, with I_P = (beta/2)(vdd - vcp - V_TP)^2 (1 + lambda (vdd - v)) |
| S2 and S3 common mode v | each side's balance I_T = g_L (vdd - v) + I_P + I_N(vcn, v), solved on an internal node |
| S1 common mode | vcm, held by S1's own servo |
| Conductance share | G = R_par (I_N/phi_t) 2/(1 + sqrt(1 + 4 I_N/I_spec)) |
| Stage | A0 tanh limit on the pair's input, into an output conductance (1 + G)/R0 and a capacitor, so the pole is p0 (1 + G) and the gain A0/(1 + G) |
| Degeneration | a lead (1 + s/z)/(1 + s/(z D)) ahead of the pair |
| Offset loop | an integrator of the output with DC gain A_i, subtracted at S1's input. Its rate gives the measured corner at maximum gain and rises by the fast ratio when fast is high, so the corner falls with the gain as in the circuit |
| Noise | white input-referred noise added at S1's input |
| Supply and enable | supply current idd_on with en high and idd_off with en low; the stage currents and the outputs follow en, and bias_ok follows en |

The output is a low-impedance copy of S3's node around vcm. S3's fitted pole already holds the 200 fF sampler, so the model is meant for that load.

## Parameters

| Parameter | Meaning | Source |
|---|---|---|
| gen_i0, gen_slope, gen_ratio_hi | generator law | generator and bias, DC sweep of vctrl; vcn turned into I_N by the load law at vcm, less gen_floor |
| gen_floor | standing load current | the same sweep's I_N at vctrl 0.75 vdd, the top of the range |
| vcm_ratio | vcm/vdd | the same sweep |
| replica_tail | replica half-cell's tail | the same sweep, with the unit's supply-branch law |
| load_ispec, load_vt, load_n, load_u | NMOS follower load | unit cell on a grid of vcn and vcp, current of its vddn pin |
| rl_g, pmos_beta, pmos_vt, pmos_lambda | R_L and the PMOS load of one side | the same grid, vdd current of the points within 30 mV of vcm |
| tail | tail current of one side | the same grid, vss current |
| s1_gain to s3_gain, s1_rpar to s3_rpar, s1_ispec to s3_ispec | each stage's A0, R_par and share law | extracted core with the offset loop and its real loads, vcn and vcp held at the generator's levels for vctrl 0.1, 0.3, 0.5, 0.7 and 0.9 V, gains fitted from 10 to 400 MHz |
| s1_pole to s3_pole, s1_zero to s3_zero, s1_ratio to s3_ratio | output pole at maximum gain, degeneration zero and lead ratio | the same AC runs |
| s1_vlim to s3_vlim | input-referred tanh limit | unit cell DC transfer at maximum gain, fitted where the gain has fallen by up to 20% |
| dcoc_corner, dcoc_fast_ratio | offset-loop corner at maximum gain released, and its rise in fast mode | the core's AC runs at maximum gain in both modes |
| noise_density | input-referred noise without the 50 ohm sources | the core's .noise at 10 MHz at maximum gain |
| idd_on | supply current with en high | the core, offset loop and bias at their operating point, plus the generator at maximum gain |
| dcoc_gain, gen_round, idd_off | integrator DC gain (180), knee rounding, power-down current | defaults, not fitted |

The core's gain against the law's load current fixes each stage's A0, R_par and I_spec, so differences between S1 and the unit cell (S1's servo, feedback pair and load split) and the extraction's wiring are held in the stage parameters. Slips inside a block are therefore absorbed by the fit. A slip in the top's own wiring is not, because the block benches wire the blocks themselves.

## Agreement with the transistors

The model bench runs the whole analog top on transistors and the model side by side in one deck, with the gain bench's 50 ohm sources, 200 fF loads and a 50 MHz AC point, at vctrl 0.1 to 0.9 V in 0.1 V steps (scaled by vdd/1.2). It prints error_db, the largest difference of the two curves. The specification's limit is 0.5 dB at every corner.

The figures below come from `signoff sim signoff/vga.toml model --corner CORNER --out build/signoff/sim_CORNER` on commit ce647dd, one corner at a time (two runs at once, each on one thread, while another full run shared the machine). The core is the extracted layout and the other blocks are schematics.

| Corner | error_db | Worst at vctrl | Run time |
|---|---|---|---|
| tt | 0.167 dB | 0.8 V | 66 s |
| ss_cold | 0.177 dB | 0.8 V | 82 s |
| ss_hot | 0.171 dB | 0.3 V | 55 s |
| ff_cold | 0.212 dB | 0.8 V | 157 s |
| ff_hot | 0.185 dB | 0.7 V | 62 s |

The model stays within 0.22 dB of the transistors at every corner. Its largest difference mostly lies near vctrl 0.8 V, where the generator's law bends into its knee and the fitted exponential departs most from the circuit; the model is high there by about 0.2 dB.

## Run time

One corner of the model bench took 157 s at ff_cold, the slowest corner, on one thread while the machine was shared. The whole top's nine AC points take most of it (133 s at ff_cold), and the block simulations and fits 24 s. The im3 bench repeats the block simulations and adds a 250 ns transient of the model, which takes a few seconds more.

## Planted fault

fault_circuit_model (tests/faults/s1_trim_on_vcp.patch) ties the core's trim receiver to vcp in vga_top, so S1's common-mode servo no longer closes and S1's PMOS current follows the replica like a unit cell's. S1's output common mode then drifts from vcm, its NMOS loads carry less current than the law gives and the top's gain rises by up to 2.4 dB in the middle of the range. The block benches wire the core's trim pins together as the top should, so the fitted model keeps the intended law. On a patched copy of commit 388d6ca at tt (`git apply tests/faults/s1_trim_on_vcp.patch`, `make model layout`, `signoff sim signoff/vga.toml model --corner tt`), error_db was 2.36 dB, with the transistors 2.36 dB above the model at vctrl 0.4 V, against 0.17 dB unpatched. The transistors' gain still ran from -4.0 to 18.0 dB, a span of 22 dB, so the span row alone would not catch this slip.
