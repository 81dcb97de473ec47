# Output compression by a second method

The p1db bench fits a sine to each step of a stepped 50 MHz tone and interpolates the output level where the gain has fallen by 1 dB. Because its figure of 691 mVppd at tt is more than twice the budget of 310 mVppd, it was checked once by a second method at tt, on the schematic, with the files of commit fccf422.

The second method runs one transient of the analog top for each input level, with a steady 50 MHz tone through the 50 ohm sources and the 200 fF loads, and takes the fundamental of the input and output from an FFT of the last 200 ns (ten periods, so the tone falls on a bin, 20 ps steps). The decks were not kept in the repository.

| Input | Output | Gain | Compression |
|---|---|---|---|
| 5.00 mVppd | 40.7 mVppd | 18.22 dB | reference |
| 80.0 mVppd | 602 mVppd | 17.53 dB | 0.69 dB |
| 100.0 mVppd | 718 mVppd | 17.12 dB | 1.10 dB |

Interpolating between the two upper levels puts the 1 dB point at 690 mVppd at the output. The p1db bench gave 691.5 mVppd on the same files (`signoff sim signoff/vga.toml p1db --corner tt --schematic`). The two methods agree within 0.3%, so the margin over the budget is real. It comes from the output stage's swing, about the tail current times R_par on each side, which the revised cell kept.

The p1db bench has since moved to a stepped 10 MHz tone at vctrl 0.1, 0.5 and 0.9 V, and doc/notes/large-signal-three-levels.md gives its own cross-check.
