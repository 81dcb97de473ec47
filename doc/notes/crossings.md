# Corner crossings

`make crossings` runs each block's shortest bench at the two crossings that the specification's ranges allow, defined in benches/crossings.toml, and then the gain and headroom benches at input common modes of 0.60 and 0.70 V at ss_cold and ff_hot. The drawn core is simulated from its extraction there, as in signoff/vga.toml. The figures below come from one whole `make crossings` on the files of commit 8865d7a, whose logs the target keeps in build/crossings/.

## Crossings

| Bench | Fast transistors, slow passives, 1.08 V, 85 C | Slow transistors, fast passives, 1.32 V, -20 C |
|---|---|---|
| startup | 0.27 us | 0.11 us |
| headroom | tail 300 mV, balance 56.3%, output common mode moves 10.5 mV | tail 193 mV, balance 23.5%, output common mode moves 1.4 mV |
| ac | 380.8 MHz, lower corner 0.25 MHz, 0.27 dB of peaking | 377.6 MHz, lower corner 0.36 MHz, no peaking |
| gain | span 21.7 dB, maximum 17.4 dB, error 0.55 dB | span 25.7 dB, maximum 17.5 dB, error 0.12 dB |

Each figure comes from `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`.

## Input common mode

| Bench | ss_cold, 0.60 V | ss_cold, 0.70 V | ff_hot, 0.60 V | ff_hot, 0.70 V |
|---|---|---|---|---|
| gain | span 24.0 dB, maximum 16.74 dB, error 0.05 dB | span 24.1 dB, maximum 16.94 dB, error 0.05 dB | span 23.6 dB, maximum 17.43 dB, error 0.17 dB | span 23.6 dB, maximum 17.49 dB, error 0.30 dB |
| headroom | tail 155 mV, balance 23.1%, output common mode moves 2.0 mV | tail 163 mV, balance 25.4%, moves 2.5 mV | tail 254 mV, balance 54.3%, moves 2.3 mV | tail 336 mV, balance 55.2%, moves 3.8 mV |

These runs use a copy of the project in build/crossings/ with the input sources' common mode changed from 0.65 V in benches/gain.sp and benches/headroom.sp, and `signoff sim signoff/vga.toml BENCH --corner CORNER --samples 0` in that copy.

No block stopped working and no row was missed at either crossing or input common mode. The smallest margins are the maximum gain at ss_cold with a 0.60 V input (16.74 dB against 16 dB, under the 16.8 dB target) and the tail headroom there (155 mV against 100 mV). The generator's vcn stays 31 mV from vdd at the bottom of the range at the slow crossing and at ss_cold, which the headroom bench prints but no row judges.
