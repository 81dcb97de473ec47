Design review
=============

The plan of the amplifier was reviewed by hand calculation before any circuit was drawn, and
again in a second reading of the plan and the specification. Each finding below gives the case
that fails, how serious it is, what was changed, and the row, bench or run that now covers it.
Rows are the ``spec`` rows of ``signoff/vga.toml`` and its included limits. Entries R12 to R14
come from the second reading. The figures in the failing-case column of R1 to R14 are hand
calculations from those readings, not simulation results. The rows named in the last column
hold the simulated figures.

R15 to R23, and the raised R9, come from the review of the first transistor build, which was
simulated on the schematic at the corners where rows missed (figures marked "by hand" were
calculated). R24 to R29 come from running that build at conditions that no bench covered.

.. list-table::
   :header-rows: 1
   :widths: 6 32 9 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold and vctrl 0.1 V a small R_L takes more current than the PTAT tail delivers,
       the PMOS loads cut off and the vcp servo rails, so the span collapses. ff_cold fails
       the same way.
     - Serious
     - R_L near 7 kohm with R_D carrying most of the conductance, and the tail sized so that
       I_tail >= V_RL/R_L + I_N,max + 10% at the cold corners. The PMOS loads absorb the
       excess at ff_hot.
     - Row ``span`` at every corner. The ``headroom`` bench prints the vcp margins and
       vdd - vcn at vctrl 0 V and vdd.
   * - R2
     - With the kit's real Cgd and Cgs the node poles sit near 0.5 to 0.8 GHz and the
       extracted bandwidth at ss_hot lands at 250 to 280 MHz. More current does not help.
     - Serious
     - Capacitance budgeted from the kit, cross-coupled neutralisation capacitors and a
       capacitor across R_S in every cell.
     - Row ``bandwidth`` (``ac`` bench) at every corner, on the schematic with estimated wire
       loads until the drawn core is extracted.
   * - R3
     - A degenerated offset OTA barely changes gm with 16 times its current, and its current
       mismatch leaves 60 to 130 mV of offset. At ss_cold the released loop takes about 3 us.
     - Serious
     - An undegenerated weak-inversion OTA with its own common-mode feedback, 70 nA a side
       released and 16 times that in fast mode.
     - Rows ``wake`` and ``wake_mismatch``, and row ``stability`` with the offset loop in both
       modes.
   * - R4
     - S1's feedback pair drawing from S1's PMOS loads lowers S1's output common mode by about
       50 mV, which starves S2's tail and moves S1's NMOS loads off the replica.
     - Serious
     - The feedback pair has its own tail and its own matched PMOS sources from pbias.
     - Rows ``tail_headroom`` (S2's tails are among those measured) and ``gain_error``.
   * - R5
     - NMOS loads at an inversion coefficient of 0.2 or more give g_N below I_N/phi_t, and with
       an unscaled attenuator the span at 85 C falls to about 18 dB.
     - Serious
     - The exponential converter works on a ratio of currents in a weak-inversion
       translinear loop, so its exponent carries no phi_t, and the attenuator's scale is a
       fraction of vdd over an rppd. The NMOS loads are sized for about 0.45 uA/um at their
       largest current at tt. The law bench drives one unit cell from the generator.
     - Rows ``span`` and ``gain_error`` at ss_hot and ff_hot, and ``law_span`` and
       ``law_error``, the law bench's span and best-fit error of one cell at every corner.
   * - R6
     - Under PTAT bias the compression point falls with temperature, so 290 mVppd at 27 C
       becomes about 245 mVppd at the cold corners.
     - Serious
     - 310 mVppd or more budgeted at 27 C.
     - Row ``p1db`` at every corner.
   * - R7
     - An en-low pulse shorter than two clock periods, or an en toggle with the clock stopped,
       never reaches a synchronised reset, so the analog wakes with fast low and ready high.
     - Serious
     - en low clears the counter and ready at once and sets fast. Only the release is
       synchronised.
     - Rows ``sequencer_bench`` and ``sequencer_unknown`` (10 ns pulse, stopped clock and reset
       cases in ``tb/vga_seq_tb.sv``).
   * - R8
     - At the low-gain end the cascade moves about 0.6 dB per mV of error between vcn and the
       cells' output level.
     - Minor
     - The generator settles vcn to 1 mV.
     - Row ``wake`` at vctrl 0.1 V.
   * - R9
     - S1's tails sit at the input common mode while the replica's follow its own output, so at
       ff_hot and maximum gain S1 carries about 21 uA a side less than S2 and sits 80 mV above
       the replica. S2 inherits the offset. S1 then gives 3.6 dB of span against 6.7 dB in S2,
       and at ff_cold the stage errors are 1.27, 1.08 and 0.14 dB.
     - Serious (raised from minor)
     - S1 has its own output common-mode loop. A servo compares its R_D centre tap with vcm and
       drives trim sources that carry 40% of S1's PMOS current, from zero to about twice that,
       so it corrects in both directions. S2's output stays within 10 mV of vcm without one.
     - Rows ``span`` and ``gain_error`` at every corner, the gain sweep at input common modes of
       0.60 and 0.70 V at ss_cold and ff_hot recorded in ``doc/notes/vga_core-s1-servo.md``, and
       ``make crossings``, which repeats it with the gain and headroom benches outside CI.
   * - R10
     - Whole-macro transients cost minutes each, and the rows need dozens of them.
     - Minor
     - Transients only as long as the gain needs to settle (4 us for wake-up, 4.4 us for the
       restart), time steps of at most a twentieth of the tone's period, parallel runs, and no
       planted fault on the wake bench.
     - The CI duration recorded in the README.
   * - R11
     - The noise and power budgets left out the split tails, the feedback pair and the offset
       OTA.
     - Minor
     - Budgets recomputed (about 6.5 nV/rtHz and 2.6 mW).
     - Rows ``noise`` and ``power``.
   * - R12
     - With V_hi from an absolute reference that the macro lacks, V_hi either follows vdd
       (0.81 V at 1.08 V, about 2 dB of fit error) or temperature (about 5 dB of maximum gain
       lost at 85 C).
     - Serious
     - Control is ratiometric. V_hi is 0.75 vdd from an rppd divider, the attenuator's scale is
       taken from vdd as well, and every bench scales vctrl by vdd/1.2.
     - Rows ``span``, ``gain_max`` and ``gain_error`` at 1.08 and 1.32 V.
   * - R13
     - The law rests on the replica half-cell and replica NMOS load matching the cells. A 1%
       low replica tail adds about 0.5 dB of fit error, yet no row ran the gain with mismatch.
     - Serious
     - Project rows hold the span and the fit error under fixed-seed mismatch. The replica
       half-cell is four sides of unit cells in parallel, which halves its tail's share of the
       error (``doc/notes/vga_ctrl-replica-four-sides.md``).
     - Rows ``span_mismatch`` and ``gain_error_mismatch`` (10 samples at tt), and
       scripts/sensitivity.py, which ranks every device's one-sigma share of the error.
   * - R14
     - A supply ramp with en high never resets the sequencer, whose flip-flops can power up in
       the finished state with fast low and ready high.
     - Serious
     - The sequencer's reset is en and the bias start-up detector together, and its outputs
       are gated by that reset.
     - Row ``sequencer_bench`` (power-up case with the flip-flops preset to the finished state)
       and row ``startup`` (supply ramp with en high, which also shows the detector rising).
   * - R15
     - At ff_hot and maximum gain the 10 um PMOS loads carry 120 uA with 25 mV of VSD above
       VDSAT, so their gds takes a fifth of the output conductance and the maximum gain falls
       to 15.4 dB.
     - Serious
     - PMOS loads of 24u at L = 0.5 um, with 50 mV or more above VDSAT at their largest
       current.
     - Rows ``gain_max`` and ``function`` at ff_hot, and ``bandwidth`` at ss_cold.
   * - R16
     - At ss_cold and vctrl 0.1 V the tail carries 71 uA at its real VDS, R_L of 7 kohm takes
       57 uA, and the NMOS loads get 14.5 of the 20.7 uA that the law asks for. The PMOS loads
       carry nothing, both servos rail and the best-fit error is 2.98 dB.
     - Serious
     - R_L of 14 kohm with R_D of 2 x 2.35 kohm at the same R_par, after R9's loop.
     - Rows ``gain_error`` and ``stability`` at ss_cold, and the project row
       ``current_balance``, which holds the smallest PMOS-load current at 10% of the tail or
       more at every corner.
   * - R17
     - The converter's knee moves with mismatch. In one of ten samples at tt the gain is flat
       above vctrl 0.82 V and the best-fit error is 2.43 dB, and in another the NMOS loads still
       carry 1.2 uA at 0.9 V.
     - Serious
     - The devices that set the knee (the tails that split I_T, the mirror sinks and the
       reference PMOS pair) are sized for a sigma of 2% of I_b or less.
     - Rows ``span_mismatch``, ``gain_error_mismatch`` and ``gain_max_mismatch``.
   * - R18
     - With en low at ff_hot, 36 of the 41 uA of supply current is tail leakage, because the
       pair gates float to vdd through the previous stage's R_L.
     - Serious
     - The inter-stage nodes are clamped to vss with en low, and every remaining branch has a
       switch of its own: an NMOS at each tail's drain and a PMOS at each PMOS load's source,
       the replica half-cell's too (``doc/notes/core-enable-switches.md``).
     - Row ``powerdown_current`` at ff_hot, with the breakdown by block in
       ``doc/notes/powerdown-current.md``.
   * - R19
     - The estimated wire loads were a third of a floorplan's, which costs the schematic 40 MHz
       of bandwidth at ss_cold.
     - Serious
     - Wire loads of 30, 50 and 45 fF per side until the core was drawn, and S2 placed between
       the S3 cells.
     - Row ``bandwidth``, and ``core_bandwidth`` on the extracted core.
   * - R20
     - Clamping the inter-stage nodes draws vdd over two R_L in parallel, about 0.84 mA at ff_hot
       with en low (by hand).
     - Serious
     - A PMOS switch in series with every R_L at its vdd end, the replica's too, dropping under
       10 mV.
     - Row ``powerdown_current`` at ff_hot.
   * - R21
     - With the floorplan's loads and the wider PMOS loads the schematic bandwidth falls to about
       330 MHz at ss_cold, so extraction would leave about 290 MHz (by hand).
     - Serious
     - Stronger neutralisation and a degeneration zero aimed at maximum gain, sized on the
       extracted core (``doc/notes/vga_core-bandwidth-floorplan.md``).
     - Row ``bandwidth`` and ``core_bandwidth`` on the extracted core.
   * - R22
     - The wider PMOS loads put about 2.8 pF on vcp and the larger R_L raises the replica's gain,
       so the vcp servo keeps 25 to 30 degrees at vctrl 0.9 V (by hand).
     - Serious
     - About three times the servo's output-stage current, with the nulling resistor moved to
       match.
     - Row ``stability`` with the servo probed at vctrl 0.1 and 0.9 V, and the ``wake`` rows.
   * - R23
     - At ff_hot with a 0.60 V input common mode S1 carries about 42 uA a side less than two unit
       cells, and a trim that can only add current leaves 25 uA uncorrected (by hand).
     - Serious
     - S1's main PMOS loads are 60% of two units' and the servo's trim sources carry the rest,
       from zero to about twice their share.
     - Rows ``span`` and ``gain_error`` at ff_hot and ff_cold, and ``make crossings``.
   * - R24
     - After enable vcn parks at its maximum-gain value for about 0.9 us before it moves. At
       ss_cold and vctrl 0.5 V wake-up passes by 30 ns, and after a 100 ns en-low pulse it takes
       2.2 us.
     - Serious
     - The generator no longer waits at maximum gain after enable, and a restart starts from the
       same state as a cold start.
     - Rows ``wake`` and ``wake_mismatch``, and the project row ``wake_restart`` (a 100 ns en-low
       pulse inside the fast window at ss_cold and vctrl 0.5 V).
   * - R25
     - A vctrl step from 0.9 to 0.5 V gives no change for 850 ns and then a 1.8 dB undershoot,
       because the converter winds up while vctrl is above the top of its range.
     - Serious
     - The converter does not wind up above the top of the range.
     - Project row ``control_step``, steps between 0.1, 0.5 and 0.9 V in both directions.
   * - R26
     - A 100 mV supply step at the low-gain end rings at about 2.5 MHz for 0.5 us while every
       probed loop shows more than 45 degrees.
     - Serious
     - The ring is the vcn loop at the low-gain end, whose crossing lies next to the vcp servo's.
       Both nulling resistors were moved for 50 degrees or more. The bench also had S1's
       common-mode loop open, which moved every other loop's operating point, and now closes it
       through a probe of its own (``doc/notes/vga_ctrl-supply-step-ring.md``).
     - Row ``stability``, which measures the vcn loop at vctrl 0.1 V and S1's loop at 0.1 and
       0.9 V.
   * - R27
     - Under other mismatch draws than the project's the maximum gain fell to 14.0 dB in one
       sample of 20, and the error exceeded 1 dB in more than half.
     - Serious
     - As R17.
     - Rows ``gain_max_mismatch``, ``span_mismatch`` and ``gain_error_mismatch``.
   * - R28
     - At ss_cold vcp sits on its rail over the lower half of the control range and the output
       common mode moves 44 mV with gain, while the headroom bench printed only the pin ends.
     - Minor
     - As R16. The headroom bench prints the servo margins over the whole range and the largest
       output common-mode move.
     - Project row ``current_balance``.
   * - R29
     - At ss_cold and vctrl 0.1 V the gain still moves by 0.15 dB at the end of the wake
       record, so the wake time was judged against an unsettled value.
     - Minor
     - The wake measurement fails when the gain of the record's last 0.5 us moves by more than
       0.1 dB, and the record runs 4 us. S1's servo capacitor is tied to vcp, so the trim no
       longer travels from vdd at every wake-up (``doc/notes/vga_core-s1-servo-wake.md``).
     - Rows ``wake`` and ``wake_mismatch``.
