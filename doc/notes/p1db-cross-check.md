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

## The cross-check as a make target

`make p1db-fft` keeps the second method. It runs benches/records/p1db_fft.sp at tt through benches/records.toml: at vctrl 0.9 V, one transient of 400 ns for each input level of 5, 60, 80, 100 and 120 mVppd at the source, with a steady 50 MHz tone through the 50 ohm sources and the 200 fF loads. Each record is put on a 20 ps grid, and benches/records/p1db_fft_post.py takes the fundamental of the input and output from an FFT of the last 200 ns (ten periods). The post script fails when a level's input reads more than 5% away from its source level, or when no level compresses by 1 dB. It prints the compression at each level and p1db_out_mvppd, interpolated as before between the two levels around 1 dB.

It was run once on the files of commit 97933fd, with the extracted core and the other blocks as schematics, and took 421 CPU seconds.

| Input | Output | Gain | Compression |
|---|---|---|---|
| 5.00 mVppd | 40.5 mVppd | 18.18 dB | reference |
| 60.0 mVppd | 465 mVppd | 17.79 dB | 0.38 dB |
| 80.0 mVppd | 598 mVppd | 17.47 dB | 0.70 dB |
| 100.0 mVppd | 712 mVppd | 17.05 dB | 1.12 dB |
| 120.0 mVppd | 805 mVppd | 16.53 dB | 1.64 dB |

The 1 dB point falls at 678.8 mVppd at the output, 1.6% below the 690 mVppd of the schematic at commit fccf422 above, with the small-signal gain 0.04 dB lower. Both the circuit and the source (the schematic then, the extracted core now) changed in between, and the two are not separated here. The p1db bench gave 650.5 mVppd at tt and 0.9 V on the extracted core at commit 8cab428 (doc/notes/large-signal-three-levels.md), 4% below this figure. That bench steps a 10 MHz tone and fits one period of each step, where this deck holds a 50 MHz tone steady, and the runs do not show which of the two differences accounts for the 4%.
