# Two-tone intermodulation, model against transistors

The im3 row is a stretch row on the model (limit -45 dBc). The im3 bench (benches/im3.py) fits the model from block simulations as the model bench does, sets vctrl to 0.9 V at 1.2 V (scaled by vdd/1.2) and drives two tones at 100 and 110 MHz through the 50 ohm sources into the 200 fF loads. An AC run at both tones first sets each input tone so that its output tone is 50 mVppd. A 250 ns transient with 25 ps steps follows, and the last 200 ns (5 MHz bins, so both tones and both products at 90 and 120 MHz lie on bins) go to an FFT with no window. The figure is the larger third-order product against the weaker tone. The bench fails when a tone is off a bin or either output tone is more than 10% from 50 mVppd.

The same record was taken once of the whole analog top on transistors at tt, outside CI, with `make im3-transistors`, which runs `signoff sim signoff/vga.toml im3 --corner tt --out build/im3` and then `benches/im3.py --transistors` in that run folder. The core is the extracted layout and the other blocks are schematics.

| Source | Input tones | Output tones | 2 f1 - f2 | 2 f2 - f1 | IM3 |
|---|---|---|---|---|---|
| model, tt | 3.058 and 3.064 mV peak | 24.95 and 24.96 mV peak | 14.2 uV | 15.4 uV | -64.2 dBc |
| transistors, tt | 3.077 and 3.076 mV peak | 24.98 and 24.99 mV peak | 10.7 uV | 12.3 uV | -66.2 dBc |

Both figures come from commit 388d6ca. The model reads 2 dB more intermodulation than the transistors, so the stretch row judged on the model errs on the safe side, with about 19 dB to spare. The model's intermodulation comes only from each stage's tanh limit, fitted to one unit cell's DC transfer at maximum gain where the gain has fallen by up to 20%. The transistor run took about 3 minutes.
