# Power-down current at ff_hot, block by block

The first build drew 40.7 uA at ff_hot with en low. With the inter-stage clamps, the R_L switches and the first round of branch switches in the generator, the whole macro still drew 8.9 uA there (`signoff sim signoff/vga.toml pd --corner ff_hot`, schematic, commit 18addb3). A transient of the four analog blocks on separate supplies with en low, at ff_hot and averaged over 200 to 300 ns (a deck not kept in the repository, with each device's current printed), showed where it went:

| Block | Before | Cause | Fix | After |
|---|---|---|---|---|
| vga_core | 6.15 uA | the NMOS followers on the clamped S1 and S2 outputs, 0.62 uA each, with vcn at vss and the full supply across them | the followers' drains on a rail of their own behind a 60u/0.13u PMOS switch | 0.86 uA |
| vga_bias | 1.64 uA | the 160u pair and its cascode from the pulled-up PMOS gate into R_B (0.85 uA), the pbias feed from the pulled-up pbias (0.30 uA), the idle detector's pull-up into the unit copy (0.43 uA) | a switch in series with R_B, one in the pbias feed, and one above the detector's pull-up | 0.09 uA |
| vga_ctrl | 1.12 uA | branches whose only enable was a bias gate at its rail | a series switch on every branch | 0.78 uA |
| vga_dcoc | 0.02 uA | | | 0.02 uA |

The "after" column comes from the same deck with the files of commit 3ac48f7 for vga_core and vga_bias and of the merged generator for vga_ctrl. The whole macro, with the drawn core extracted and the sequencer's buffers, then drew 1.75 uA at ff_hot (`signoff sim signoff/vga.toml pd --corner ff_hot`, files of commit c2c4a67). What remains in the core is mostly the leakage of the 36 R_L switches, about 32 nA each at 0.13 um.

## With a switch on every branch

With the enable switches on every tail and PMOS load and in the replica half-cell (doc/notes/core-enable-switches.md), the whole macro draws 1.57 uA at ff_hot (`signoff sim signoff/vga.toml pd --corner ff_hot --samples 0`, commit 80408e8). The same pd run with each analog block on its own supply source, averaged over 200 to 400 ns as the bench does (the run's deck edited by hand, not kept in the repository), splits it as follows:

| Block | Commit 339eeb9 | Commit 80408e8 |
|---|---|---|
| vga_core | 0.86 uA | 0.84 uA |
| vga_ctrl | 0.77 uA | 0.61 uA |
| vga_bias | 0.09 uA | 0.09 uA |
| vga_dcoc | 0.02 uA | 0.02 uA |

The core's tails and loads were already nearly off with their gates at the rails, so the core's share falls by only 0.02 uA. Its remainder is still mostly the R_L switches' leakage. The replica half-cell's two new switches take 0.16 uA off the generator.
