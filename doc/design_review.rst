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
calculated). R24 to R34 and R38 come from the review of the build that first passed sign-off,
read file by file and run at conditions that no bench covered. P1 to P6, in the last table,
were found by the project's own runs of the first build.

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
     - The core's vss and vdd are single Metal1 strips 437.7 um long, labelled at one end (about
       34 and 30 ohm), and vddn a 0.75 um Metal2 band (about 51 ohm). At 1.8 mA the far S3
       cells would see 8 to 30 mV of source lift, 12 to 40% of their tail current (by hand).
       Capacitance-only extraction cannot show it.
     - Serious
     - Next work: wide upper-metal straps over the cells with vias in every cell, pins along
       the edge, and each rail's resistance printed by the layout script.
     - Next work: a test that holds the worst static drop at the far cell under 2 mV.
   * - R25
     - At ss_cold and vctrl 0.1 V a 100 mV supply step swung the gain by +3.5 dB and left it
       ringing 0.6 dB peak to peak a microsecond later, while the stability row reported
       51.7 degrees. The I_T regulator and the converter's d2 to aa loop were never broken.
     - Serious
     - The stability bench instantiates vga_top_open, the analog top with every loop's
       receiver on a pin of its own, and breaks all eight loops, the generator's loops at
       vctrl 0.1, 0.5 and 0.9 V. vga_top ties the same pins, so the bench sees its wiring. The
       supply_step bench times the gain back within 0.5 dB of its value at the new supply
       (``doc/notes/stability-every-loop.md``, ``doc/notes/supply-step.md``). The ring is the
       joint mode of the vcn loop and the vcp servo; damping it is next work.
     - Row ``stability`` (every loop at every corner) and project row ``supply_step``, pending
       at tt and ss_hot.
   * - R26
     - Both inputs sat at 0.65 V with no differential DC, so the offset half of the wake-up
       criterion held from the first nanosecond at every corner.
     - Serious
     - The wake and restart benches drive a 10 mV differential input offset through the 50 ohm
       sources, which the offset loop must remove within the wake time. The other sign runs at
       ss_cold and vctrl 0.1 V (``doc/notes/wake-offset-and-ready.md``).
     - Rows ``wake``, ``wake_mismatch`` and ``wake_restart``, and project row
       ``wake_offset_negative``.
   * - R27
     - ready marking a settled amplifier was checked only around the model. A wake slowed to
       1.9 us with ready at 1.83 us would pass the wake row.
     - Serious
     - The wake and restart records carry ready, and their post script prints the time from
       the settled gain and offset to ready's rise, read from the same runs as the wake rows.
     - Project rows ``ready_after_wake``, ``ready_after_wake_mismatch`` and
       ``ready_after_restart`` (0 us or more).
   * - R28
     - vga_top joined the extracted core to the three schematic blocks with bare nets, and the
       generator's high-impedance nodes carried nothing, while their compensation rests on a
       few tens of fF.
     - Minor
     - Estimated wire loads from a floorplan of the analog top on every net between blocks in
       vga_top_open, and 2 to 10 fF on the internal high-impedance nodes of vga_ctrl, vga_dcoc
       and vga_bias (``doc/notes/vga_top-floorplan.md``).
     - Rows ``stability``, ``wake``, ``control_step`` and ``supply_step``, all run with them.
   * - R29
     - A failed operating point fell back to a transient one without failing the bench. At
       ff_cold every point of the gain sweep failed gmin stepping (1671 s for one sweep).
     - Serious
     - The transient fallback is off in every deck and command bench, so a failed operating
       point fails its bench. Every node carries 1 Tohm to ground, and the decks on the enabled
       top start Newton's method from node sets linear in vdd, generated by ``make nodesets``
       (``doc/notes/operating-points.md``).
     - Every row, and the CI time in the README.
   * - R30
     - The replica's NMOS loads see vdd while the cells' see vddn behind the rail switch, an
       offset of the same sign in all eight cells at the low-gain end (by hand).
     - Minor
     - Next work: a scaled copy of the rail switch in the replica's drain path, and the same in
       the law and model benches.
     - Next work: rows ``gain_error`` and ``law_error``.
   * - R31
     - S1's loads and trim sources are placed p, p, n, n in both halves, its servo pair, servo
       mirror and feedback pair are single pieces with no dummies, and the tail and load switch
       pieces are not interleaved.
     - Serious
     - Next work: S1 mirrored, every matched group common-centroid with end dummies, switch
       pieces interleaved.
     - Next work: LVS, the mismatch rows and the layout read.
   * - R32
     - The offset loop's DC gain, the power-down current and the generator's rounding are fixed
       defaults in the model, S1's compression is copied from a unit cell, and the law is an
       exponential where the circuit is a ratio.
     - Minor
     - Next work: every parameter from a block simulation at the corner, or a stated reason.
     - Next work: row ``model_agreement`` and the model's parameter table.
   * - R33
     - The response peaks by up to 1.7 dB at vctrl 0.1 V and the bandwidth moves by 2.4 to 2.6
       times across the control range, because the degeneration zero is fixed for maximum gain.
     - Serious
     - The ac bench sweeps vctrl 0.1, 0.5 and 0.9 V and prints the peaking at each level
       (``doc/notes/peaking-low-gain.md``). A zero that follows the setting is next work.
     - Project row ``peaking``, pending at every corner.
   * - R34
     - The README's results pointed elsewhere, several datasheet figures named no run, the wake
       figure read differently in text and table, and several notes rested on decks that were
       not kept.
     - Minor
     - The README opens with the block, its diagram and a results table. Every datasheet figure
       names its run, and the notes' decks are make targets with their recorded results.
     - The documents, read at each landing.
   * - R34, minor points
     - The vctrl pin's input resistance and source-impedance limit were not given, the
       stability bench wired the blocks by hand, the headroom row runs only at 0.65 V of input
       common mode, and S1's servo tail has its switch at its source.
     - Minor
     - The datasheet gives the pin's resistance and a source-impedance limit, and the stability
       bench runs on vga_top_open. The 0.60 V headroom row and the servo tail switch are next
       work.
     - The datasheet, row ``stability``, and next work: row ``tail_headroom`` at 0.60 V.
   * - R38
     - Below maximum gain 200 mVppd is far outside a cell's linear range (by hand, -18 dBc of
       third harmonic at 0 dB of gain), and the model's linear output stage cannot show it.
     - Serious
     - The p1db bench steps a 10 MHz tone at vctrl 0.1, 0.5 and 0.9 V and prints each level's
       compression point and third harmonic at 100 mVppd of output
       (``doc/notes/large-signal-three-levels.md``). The model's large-signal row is next work.
     - Figures ``p1db.out_*`` and ``p1db.hd3_*`` in the datasheet, with no limit, and next work:
       row ``model_large_signal``.

Findings of the project's own runs
----------------------------------

These were found by running the first build at conditions that no bench covered, before the
review above.

.. list-table::
   :header-rows: 1
   :widths: 6 32 9 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - After enable vcn parks at its maximum-gain value for about 0.9 us before it moves. At
       ss_cold and vctrl 0.5 V wake-up passes by 30 ns, and after a 100 ns en-low pulse it takes
       2.2 us.
     - Serious
     - The generator no longer waits at maximum gain after enable, and a restart starts from the
       same state as a cold start.
     - Rows ``wake`` and ``wake_mismatch``, and the project row ``wake_restart`` (a 100 ns en-low
       pulse inside the fast window at ss_cold and vctrl 0.5 V).
   * - P2
     - A vctrl step from 0.9 to 0.5 V gives no change for 850 ns and then a 1.8 dB undershoot,
       because the converter winds up while vctrl is above the top of its range.
     - Serious
     - The converter does not wind up above the top of the range.
     - Project row ``control_step``, steps between 0.1, 0.5 and 0.9 V in both directions.
   * - P3
     - A 100 mV supply step at the low-gain end rings at about 2.5 MHz for 0.5 us while every
       probed loop shows more than 45 degrees.
     - Serious
     - The ring is the vcn loop at the low-gain end, whose crossing lies next to the vcp servo's.
       Both nulling resistors were moved for 50 degrees or more. The bench also had S1's
       common-mode loop open, which moved every other loop's operating point, and now closes it
       through a probe of its own (``doc/notes/vga_ctrl-supply-step-ring.md``).
     - Row ``stability``, which measures the vcn loop at vctrl 0.1 V and S1's loop at 0.1 and
       0.9 V.
   * - P4
     - Under other mismatch draws than the project's the maximum gain fell to 14.0 dB in one
       sample of 20, and the error exceeded 1 dB in more than half.
     - Serious
     - As R17.
     - Rows ``gain_max_mismatch``, ``span_mismatch`` and ``gain_error_mismatch``.
   * - P5
     - At ss_cold vcp sits on its rail over the lower half of the control range and the output
       common mode moves 44 mV with gain, while the headroom bench printed only the pin ends.
     - Minor
     - As R16. The headroom bench prints the servo margins over the whole range and the largest
       output common-mode move.
     - Project row ``current_balance``.
   * - P6
     - At ss_cold and vctrl 0.1 V the gain still moves by 0.15 dB at the end of the wake
       record, so the wake time was judged against an unsettled value.
     - Minor
     - The wake measurement judges every window against the settled gain of the same circuit
       (P7). S1's servo capacitor is tied to vcp, so the trim no longer travels from vdd at
       every wake-up (``doc/notes/vga_core-s1-servo-wake.md``).
     - Rows ``wake`` and ``wake_mismatch``.
   * - P7
     - At the top of the control range the gain crept 0.18 dB below its settled value for over
       20 us after enable, and a 10 ns en-low pulse left the converter half reset, so the
       restart took 2.04 us at ss_cold.
     - Serious
     - A standing current through the generator's output mirror, taken back at the replica,
       and stronger converter resets (``doc/notes/vga_ctrl-top-of-range-and-short-restart.md``).
     - Rows ``wake`` and ``control_step`` judged against the settled gain, and project rows
       ``wake_restart_short`` and ``ready_after_restart_short``.
   * - P8
     - With slow transistors and fast passives at 1.08 V the maximum gain was 15.5 dB.
     - Serious
     - S1's degeneration resistor halved (``doc/notes/vga_core-gain-fast-passives.md``).
     - Row ``gain_max`` of ``benches/crossings.toml`` at both 1.08 V crossings.
