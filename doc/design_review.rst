.. ===========================================================================
.. design_review.rst  Findings of the design review and their cover
.. ===========================================================================

Design Review
=============

1. Findings
-----------

The plan was reviewed before design work began, by working concrete cases
through it at the worst corners. Each finding, its fix and the test or run
that covers it are listed below. A run named ``signoff run`` is the sign-off
of ``make test``, and ``signoff sim`` is the same tool on one bench. Every
figure comes from a schematic simulation, since no layout is drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow-row settling at ff_hot. A reference row four times longer counted
       every drift three times, for 1.3 to 1.9 mV against 1 mV.
     - serious
     - The reference row doubles every interval, and hold opens at 4.0 us.
       The reset switch is a long thick-oxide device, and both switches on X
       are T-switches with the output on their middle nodes.
     - settle row at every corner in both modes (bench/settle.spice), met
       with a worst of 0.41 mV. bench/levels.spice prints the gate and hold
       drift rates (0.16 and 0.005 mV/us at ff_hot, 6 fF, slow).
   * - R2
     - The MIM spread (CR from 13.2 to 19.1 fF) left no VR that met both the
       lowest gate and the column headroom.
     - serious
     - MRST is an nfet_g5v0d10v5, and the corners pair ss with capacitors
       low and ff with capacitors high. VR started at 0.47 V and moved to
       0.58 V (doc/failures.rst, item 4).
     - swing, function and settle rows at ss_cold and ff_hot. The crossings
       (ss with capacitors high, ff with capacitors low) are not run yet.
   * - R3
     - The mirror's reference diode noise, multiplied by the mirror ratio,
       took the column term to about 100 uV.
     - moderate
     - The output branches' gate line is filtered by 3 MOhm and 4 pF to VDD,
       a corner near 13 kHz.
     - noise row (bench/noise.tcl), which lists every device's contribution.
   * - R4
     - A mode change inside a row moved the follower's VSG between the
       samples.
     - moderate
     - The sequencer latches the mode pin into row_fast at row start, and
       row_fast drives the column bias.
     - ``make modeflip`` (bench/modeflip.tcl): the pin falls between the
       samples of row 0. Row 0's output is unchanged (0.0000 mV, tt), and
       row 1 runs slow, which shows that the flip reached the sequencer. The
       logic bench case is not built yet.
   * - R5
     - CI time of the whole run.
     - moderate
     - The flow starts first when it exists. The sign-off run is planned
       within 30 minutes on 8 cores.
     - the CI time of each landing, in its closing note.
   * - R6
     - Fully-on thick-oxide reset switches get negative thermal noise from
       the kit, so .noise can read low or nan.
     - moderate
     - The noise bench keeps negative densities visible (``set sqrnoise``),
       lists every device's part and fails on a negative or nan term.
     - noise row at tt in both modes. No negative or nan term was found; the
       239 unselected reset switches give 0.87 uV in the run of make test.
   * - R7
     - An open bolometer (CS = 0) takes the gate to -0.43 V and forward
       biases the reset switch's junction.
     - moderate
     - A shorted and an open bolometer are run on the whole column before the
       corners are closed.
     - not run yet (pending list).
   * - R8
     - X and H reach 0.79 and 1.27 V against a buffer input range of about
       0.75 to 1.30 V.
     - moderate
     - The buffer's input range must cover 0.72 to 1.32 V at ss, 1.62 V,
       -20 C. The load mirror became pfet_01v8_lvt for this.
     - bench/buffer_range.spice with the column bias block,
       ``signoff sim signoff/column.toml buffer_range --corner ss_cold``:
       worst error 0.29 mV over the range.
