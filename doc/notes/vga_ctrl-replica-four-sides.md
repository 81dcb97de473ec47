# vga_ctrl: a replica of four sides for the gain error under mismatch

The best-fit gain error under mismatch was 1.13 dB in sample 7 of the fixed-seed run at tt, against the 1 dB limit (whole `.ci/run` of 6376b24, extracted core). The law bench showed that the generator, not the cells' own spread, bends the law in the bad samples (doc/notes/gain-error-mismatch-switches.md).

## Cause

`python3 scripts/sensitivity.py build/signoff/vga.sim.law/spec/law/tt` shifts each device's threshold in the law bench by one sigma of the kit's mismatch (A_VT of 3.9 mV um for NMOS and 2.2 mV um for PMOS), one device at a time, and reports the change of the best-fit residual of one cell's law. The root-sum-square over the generator and the bias was 0.198 dB at the worst control point. One device gave 0.147 dB of it: the replica half-cell's tail, XMTR, although its sigma is only 0.37 mV. Next came the replica's PMOS load (0.090 dB) and the knee sink XMSB (0.050 dB). Threshold shifts only were run, so current-factor and length mismatch are not in these figures.

The replica's tail sets the current that the vcp servo balances at outr. A tail error of 0.5% lands in the NMOS loads near the top of the range, where they carry only a few uA, so it bends the law there. The cells' own tails give 0.076 dB each, but every stage averages two or four cells, while the replica's error is shared by all three stages and adds in the cascade.

## Fix

The replica half-cell is now four sides of unit cells in parallel (R_L switch, R_L, PMOS load and its switch, NMOS load, diode, tail and its switch, each repeated), so outr sits where it did and every replica device's share falls by half. The same sensitivity run then gives 0.130 dB for the generator and the bias. The cost is three more sides' current, 0.41 mW at tt.

| Figure | Before | After | Run |
|---|---|---|---|
| generator and bias, one-sigma residual of one cell | 0.198 dB | 0.130 dB | scripts/sensitivity.py on the law bench at tt, schematic |
| gain_error_mismatch, worst of ten | 1.128 dB (sample 7) | 0.674 dB (sample 1) | gain bench, `--samples 10` at tt |
| span_mismatch, worst | 21.88 dB | 21.95 dB | same |
| gain_max_mismatch, worst | 17.53 dB | 17.66 dB | same |
| power | 2.52 mW | 2.93 mW | power bench at tt |
| stability, ss_cold and ff_cold | 52.18 and 52.63 deg | 51.74 and 51.78 deg | stability bench |
| wake, ss_cold, vctrl 0.1 V | 1.62 us | 1.61 us | wake bench |
| control_step, ss_cold and ss_hot | 1.20 and 1.32 us | 1.20 and 1.32 us | control_step bench |

The "before" figures come from the 6376b24 run and the "after" figures from `signoff sim` on the change, extracted core and schematic generator. Adding devices changes the fixed-seed draws, so the mismatch rows after the change are new samples. The lower sigma from the sensitivity run is the reason for the change. The gain at the nominal corners, the tail headroom and the current balance did not move. The law bench gives the same nominal figures as before (7.84 dB of span and 0.047 dB of error for one cell at tt).
