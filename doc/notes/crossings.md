# Corner crossings

`make crossings` runs each block's shortest bench at the two crossings that the specification's ranges allow, defined in benches/crossings.toml, and then the gain and headroom benches at input common modes of 0.60 and 0.70 V at ss_cold and ff_hot. The drawn core is simulated from its extraction there, as in signoff/vga.toml. It was started once on the files of commit c5389f7, and the figures below are the runs that had finished when this note was written. The ss_bcs_cold headroom, ac and gain runs and the input common-mode runs had not finished and are not recorded.

| Bench | Fast transistors, slow passives, 1.08 V, 85 C | Slow transistors, fast passives, 1.32 V, -20 C |
|---|---|---|
| startup | 0.27 us | 0.18 us |
| headroom | tail 303 mV, balance 56%, vdd - vcn 60 mV, output common mode moves 9.7 mV | not finished |
| ac | 378 MHz, lower corner 0.25 MHz, 0.19 dB of peaking | not finished |
| gain | span 21.7 dB, maximum 17.4 dB, error 0.47 dB | not finished |

No block stopped working or missed a row at the fast crossing. Each figure comes from `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`, whose logs `make crossings` keeps in build/crossings/.
