# Corner crossings

`make crossings` runs each block's shortest bench at the four crossings that the specification's ranges allow, defined in benches/crossings.toml, and then the gain and headroom benches at input common modes of 0.60 and 0.70 V at ss_cold and ff_hot. The drawn core is simulated from its extraction there, as in signoff/vga.toml. The crossings configuration holds the span and gain_max rows, and solves with Sparse rather than KLU, because its corners lie outside those that the node sets were fitted at.

## Crossings

The figures below come from the same sixteen runs that the target's first loop makes, `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0` for each bench and crossing, on the files of commit 25f6520 (extracted core, schematic generator, offset loop and bias). The input common-mode part of the target was not rerun.

| Bench | Fast transistors, slow passives, 1.08 V, 85 C | Slow transistors, fast passives, 1.32 V, -20 C | Slow transistors, fast passives, 1.08 V, -20 C | Slow transistors, fast passives, 1.08 V, 85 C |
|---|---|---|---|---|
| startup | 0.274 us | 0.186 us | 0.245 us | 0.293 us |
| headroom | tail 300 mV, balance 56.3% | tail 193 mV, balance 23.3% | tail 148 mV, balance 25.2% | tail 193 mV, balance 47.5% |
| ac | 369.4 MHz, lower corner 0.23 MHz, 1.50 dB of peaking | 367.7 MHz, lower corner 0.34 MHz, 0.99 dB of peaking | 343.0 MHz, lower corner 0.24 MHz, 0.61 dB of peaking | 352.7 MHz, lower corner 0.25 MHz, 0.60 dB of peaking |
| gain | span 21.3 dB, maximum 18.15 dB, error 0.49 dB | not measured, see below | span 23.5 dB, maximum 16.51 dB, error 0.08 dB | span 22.1 dB, maximum 16.22 dB, error 0.53 dB |

The two crossings at 1.08 V with slow transistors and fast passives were added because the maximum gain missed 16 dB there (15.48 dB hot and 15.68 dB cold on commit 7f32d84). S1's lighter degeneration raised it (doc/notes/vga_core-gain-fast-passives.md), and the generator's standing current at the top of the range then took about 0.2 dB of it back (doc/notes/vga_ctrl-top-of-range-and-short-restart.md).

At the crossing of slow transistors and fast passives at 1.32 V and -20 C, the gain bench's operating points at two control levels near the top of the range (0.72 and 0.76 V at 1.2 V, the 32nd and 34th of 41) failed to converge, with Sparse as with KLU, so the run gave no span or maximum gain. Separate operating points of the analog top there, with the repaired generator and the core's earlier extraction (outside the repository), converged at 0.72, 0.74 and 0.76 V with Sparse, with and without the node sets, and gave 11.61, 12.26 and 12.91 dB at 12.5 MHz. The failure is therefore one of convergence from the node sets, which were fitted at the two cold corners, and it stands in signoff/pending. On commit 8865d7a the same crossing gave a span of 25.7 dB and a maximum of 17.5 dB.

## Input common mode

These figures come from the whole `make crossings` on the files of commit 8865d7a.

| Bench | ss_cold, 0.60 V | ss_cold, 0.70 V | ff_hot, 0.60 V | ff_hot, 0.70 V |
|---|---|---|---|---|
| gain | span 24.0 dB, maximum 16.74 dB, error 0.05 dB | span 24.1 dB, maximum 16.94 dB, error 0.05 dB | span 23.6 dB, maximum 17.43 dB, error 0.17 dB | span 23.6 dB, maximum 17.49 dB, error 0.30 dB |
| headroom | tail 155 mV, balance 23.1%, output common mode moves 2.0 mV | tail 163 mV, balance 25.4%, moves 2.5 mV | tail 254 mV, balance 54.3%, moves 2.3 mV | tail 336 mV, balance 55.2%, moves 3.8 mV |

These runs use a copy of the project in build/crossings/ with the input sources' common mode changed from 0.65 V in benches/gain.sp and benches/headroom.sp, and `signoff sim signoff/vga.toml BENCH --corner CORNER --samples 0` in that copy.

On commit 8865d7a no block stopped working and no row was missed at either crossing or input common mode. The smallest margins are the maximum gain at ss_cold with a 0.60 V input (16.74 dB against 16 dB, under the 16.8 dB target) and the tail headroom there (155 mV against 100 mV). The generator's vcn stays 31 mV from vdd at the bottom of the range at the slow crossing and at ss_cold, which the headroom bench prints but no row judges.
