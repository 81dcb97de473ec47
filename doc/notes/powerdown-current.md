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

## The split as a make target

`make pd-blocks` runs benches/records/pd_blocks.sp at ff_hot. The deck instantiates the four analog blocks as vga_top_open wires them, each on its own supply source, with en held low through 50 ohm, fast held high as the sequencer holds it with en low, vctrl at 0.9 V (scaled by vdd/1.2), a quiet input at 0.65 V through 50 ohm a side and 200 fF on each output. It averages each supply current over 200 to 300 ns of a transient and prints idd_bias_ua, idd_ctrl_ua, idd_dcoc_ua, idd_core_ua and their sum, idd_total_ua. It prints each block's current, not each device's. The sequencer and the macro's buffers are not in the deck.

It was run once on the files of commit 97933fd, with the extracted core and the other blocks as schematics, and took 14.8 CPU seconds.

| Block | Commit 97933fd, `make pd-blocks` | Commit 80408e8, pd run split by hand |
|---|---|---|
| vga_core | 0.84 uA | 0.84 uA |
| vga_ctrl | 0.76 uA | 0.61 uA |
| vga_bias | 0.09 uA | 0.09 uA |
| vga_dcoc | 0.02 uA | 0.02 uA |
| Sum | 1.71 uA | 1.56 uA |

The generator draws 0.15 uA more than at commit 80408e8. Its replica half-cell has since been repeated on four sides (commit 1898e11), with three more R_L switches and three more load switches, which leak with en low as the core's do. The same deck with the generator of the parent of commit 1898e11 in place of the current one, and every other file of commit 97933fd, gave 0.61 uA for vga_ctrl and the same figures for the other blocks. The whole macro's figure at ff_hot rose by the same 0.15 uA, from 1.57 to 1.72 uA (the pd row in doc/datasheet.md).
