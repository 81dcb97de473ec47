# Model bench failures

These failures were met while the model bench (benches/model.py) and the two-tone bench (benches/im3.py) were brought up through `signoff sim`. Each bench now exits non-zero on any of them.

## Negative R_L at ff_hot

The first ff_hot run stopped in the comparison deck with "OSDI setup_model" errors, because the fitted rl_g was negative and the model limits it to zero or more. The supply-branch fit took every point of the unit-cell grid, and the points whose common mode lies far above vcm put the PMOS load near triode, where the fit traded R_L against the PMOS's drain-voltage term (lambda 1.0, R_L -70 kohm). The fit now uses only the grid points within 30 mV of the generator's vcm and refuses a negative R_L. At ff_hot that gives R_L 17 kohm and lambda 0.44 with a worst error of 74 nA (run folder of `signoff sim signoff/vga.toml model --corner ff_hot`, commit 6ae7ba3).

## Stage gains taken against the loads-off gain of each grid column

The first fit of the unit cell's conductance share took the loads-off gain as the gain at the lowest vcn of each vcp column. In the columns with vcp low, the NMOS loads never turn off, so that gain was already reduced and the share fit ran to the end of its range (worst error 0.42). The loads-off gain is now the largest gain of the whole grid, and the share is fitted within 50 mV of vcm, which gives a worst error of 0.004.

## One shared share law for every stage

With one share law fitted on the unit cell and R_par alone fitted per stage, the model was 0.5 dB above the transistors at vctrl 0.5 V at tt, because S1 (with its servo, its feedback pair and its load split) follows a flatter share law than the unit cell. Each stage now gets its own A0, R_par and I_spec from the extracted core at five settings (error_db 0.18 dB at tt, commit db7ed7a).

## ngspice quirks

- `ac lin 2 100e6 110e6` returned one point, so the im3 bench asks for eleven and takes the first and last.
- ngspice refuses Verilog-A model parameters on an OSDI instance line ("unknown parameter"), so the benches write them on a `.model` card.
- A `save` list ahead of `.noise` leaves the noise analysis with no data ("no data saved for Noise analysis"), so the core deck runs its `.noise` before its `save` line.
- Two `signoff sim` runs of one configuration cannot share the default run folder; give each its own `--out`.
