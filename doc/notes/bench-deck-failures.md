# Bench decks that gave no figure

Three decks failed on their first runs at tt through `signoff sim`, before any circuit was judged. The noise bench printed nothing, because ngspice's meas works only on tran, dc, ac and sp plots, not on the noise plot; the deck now picks the 10 MHz point of its 20-a-decade grid with a mask (written with `lt`, because `<` in a control-section let is read as a redirection) and fails unless exactly one point matches. The first noise run also saved only the outputs, which leaves .noise with no data, so the deck saves nothing explicitly. The stability bench compared a string with `eq` inside an ngspice if, which evaluates vectors; the mode loop now runs over 0 and 1 and sets the file tag from the number. At the whole run of commit 5b9156c the stability post script stopped at the first loop it could not measure (the vcp servo at ss_cold, vctrl 0.1 V, whose loop gain never exceeds 1); it now tries every loop, prints each margin it finds and then fails, naming the loops without a margin.

## The swapped S1 servo stopped failing the headroom row

The planted fault that swaps the inputs of S1's common-mode servo used to fail tail_headroom at ss_cold, where the smallest tail drain-source voltage fell to 32 mV. In the `.ci/run` of commit 0ae5584 on a clean clone it gave 164.0 mV, against 162.8 mV without the fault, so the fault was not caught. The swapped servo is positive feedback, and the headroom bench's DC sweep had landed on the loop's unstable balance: the trim sat at 0.51 to 0.56 V and S1's output common mode at 0.617 V, as in the working amplifier (the fault's run deck rerun with the trim and S1's output printed). Which balance a DC operating point finds depends on the start, so the row could not be relied on. A transient from power-down runs the trim to its rail, and the function bench then gives 13.4 dB at tt and 12.2 dB at ss_cold against 16 dB (`signoff sim signoff/vga.toml function --corner ss_cold,tt --samples 0` on a patched copy of 0ae5584). The fault now targets function_typical, one run at tt.
