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
of ``make test``, and ``signoff sim`` is the same tool on one bench. The
figures of this first table come from schematic simulations of the first
column, made before any layout was drawn, except where a row names a later
run. The figures of section 2 come from runs with the pixel and the column
core extracted.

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
     - swing, function and settle rows at all five locked corners, which
       now include ss with capacitors high (ss_cold_caphigh) and ff with
       capacitors low (ff_hot_caplow).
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
     - ``make out_of_range`` (doc/out_of_range.rst), once, outside the
       sign-off, at the five locked corners. The row after a shorted or an
       open bolometer reads within 0.16 mV of the same row after a normal
       one. The open bolometer's gate falls to -0.50 V at ss_cold_caphigh,
       the lowest node of the run, and no probed node rises more than 75 mV
       above VDD.
   * - R8
     - X and H reach 0.79 and 1.27 V against a buffer input range of about
       0.75 to 1.30 V.
     - moderate
     - The buffer's input range must cover 0.72 to 1.32 V at ss, 1.62 V,
       -20 C. The load mirror became pfet_01v8_lvt for this.
     - bench/buffer_range.spice with the column bias block,
       ``signoff sim signoff/column.toml buffer_range --corner ss_cold``:
       worst error 0.29 mV over the range on the schematic. On the extracted
       amplifier of the drawn core, after the changes of doc/failures.rst,
       items 10 and 16, the same run gave 0.75 mV. With the folded-cascode
       buffer the crossings give 1.29 mV at ff 85 C 1.62 V
       (doc/crossings.rst), nearly all of it the buffer's systematic offset,
       since the error moves only 0.04 mV over the range.

2. Second Round
---------------

After the first column landed, the changed parts of the plan (row timing, five
corners, layout and the drawn blocks' configurations) were reviewed again in
the same way, and two cases were added by reading the plan against the
specification. Every figure below comes from ``signoff run
signoff/column.toml`` with the pixel and the column core extracted, unless a
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - With no pixel selected for 0.4 us between rows, the column rose toward
       VDD and X followed it to about 2.0 V at tt, which forward-biases the
       drains of the switch PMOS devices on X.
     - moderate
     - One row's select falls on the clock edge on which the next row's
       rises, and a row stays selected through reset and idle. The clamp
       closes at 19.0 us (38.0 us slow).
     - bench/frame.spice prints the highest X minus VDD over two row
       boundaries: -769 mV fast and -775 mV slow at ff_hot, and -373 mV at
       ss_cold, where X comes closest to VDD.
   * - R10
     - The settle row read the output only at the end of the row, so a
       converter that starts its ramp early would see the hold switch's step
       and any slewing.
     - moderate
     - The sequencer's read output marks the window from 4.4 to 19.0 us
       (8.8 to 38.0 us slow), and the settling figure includes the output at
       the window's opening against its value at its end.
     - settle row at every corner in both modes: that error is at most
       0.077 mV (ff_hot). The hold step on H is part of the offset bench's
       output: 10.1 mV at tt (``signoff sim signoff/column.toml offset
       --corner tt --samples 0``), the same in every row.
   * - R11
     - A kick of the bias gate line at a row start (the first row after run,
       a mode change, a column risen between rows) leaves an error between
       the samples that a doubled-interval reference under-reads.
     - serious
     - No gap between rows and a row selected through reset and idle, so the
       column source never leaves saturation. The settling figure adds the
       first row after run and the first row after a change back to the
       selected mode, against a settled row of the same run.
     - settle row at every corner in both modes: the first row after run is
       at most 0.087 mV and the first after a mode change at most 0.125 mV
       from a settled row (ff_hot_caplow). Before the fix the first row read
       2.66 mV at ff_hot (doc/failures.rst, item 11).
   * - R12
     - Five clamp and hold units three across leave less than the 1.34 um
       that capm.11 wants to the next column's metal3.
     - moderate
     - CCL and CH are five 15.66 um units two across, with CH among the CCL
       units and dummy rows above and below.
     - DRC of the column core in ``signoff run signoff/core.toml``, and of a
       pair of columns side by side (a run of the drawn checks while the
       core was drawn).
   * - R13
     - Magic extracts the n-well's area only, so the column line would be
       lighter than real once the estimated wire was dropped.
     - moderate
     - The benches put the kit's n-well diode with the drawn well's
       perimeter (14.30 um) and no area on the column line, 240 times
       (bench/array.inc).
     - swing, settle and noise rows, each with the extracted pixel.
   * - R14
     - The read window had no sequencer output, so neither a bench nor the
       flow could place it.
     - moderate
     - read joins the sequencer's ports.
     - frame and settle benches, which take every read time from read's
       edges.
   * - C1
     - The settle row read the output 15 us after hold. A buffer at its
       planned 0.2 MHz would be about 47 mV from its final value when the
       read window opens and still pass.
     - serious
     - As R10. The buffer's unity-gain frequency is 1.0 to 1.9 MHz over the
       corners on the extracted amplifier.
     - settle row (read-window opening against its end), and the stability
       bench, which prints the unity-gain frequency.
   * - C2
     - Each row line was loaded by one column, about 15 fF on VA, against
       about 5 pF for 320 pixels and 16 mm of wire, so a weak row driver
       would pass every bench.
     - serious
     - Every bench that uses rowdrv loads rst, sel, va and vb with 319 more
       pixels (one extracted instance with m = 319 on a dummy column, with
       319 bolometers). The reset line's pull-down was resized
       (doc/failures.rst, item 12).
     - bench/rowlines.spice at ss_cold (``signoff sim signoff/column.toml
       rowlines --corner ss_cold``), edge to 1 percent of the swing: sel
       rises in 11 ns, rst falls in 477 ns and rises in 15 ns, va rises in
       44 ns and falls in 31 ns, vb falls in 33 ns and rises in 44 ns.

3. Third Round
--------------

The parts added to complete the specification (the 240-row decoder, the
real-number model and its bench, and the logic's testbenches) were reviewed
in the same way before they landed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - A decoder that gates the row count combinationally can glitch while
       the count's bits change. From row 127 to row 128 all eight bits move,
       so for the skew between them any row can decode, and a select or
       reset line of another row can pulse. A select pulse puts a second
       follower on the column.
     - moderate
     - Every row line has its own register, loaded from the sequencer's
       next state (rtl/rowdecoder.sv), so each line moves only on the clock
       edge, together with clamp and hold.
     - The logic testbench checks at every clock edge that exactly one row
       is selected and that no line of another row moves, and that no line
       moves between edges (``signoff sim signoff/column.toml logic``). A
       glitch inside a clock period is ruled out by the registers, not by a
       simulation.
   * - R16
     - A model with an unbounded gate puts an open bolometer's gate (CS = 0)
       at -0.47 V at tt, below the level where the reset switch's drain
       junction conducts. Its output reads 0.531 V against 0.602 V on the
       extracted transistors.
     - minor
     - The gate stops at a gate floor from a block run, and the follower
       and buffer are tables or clipped curves over the whole range.
     - ``make transfer`` (doc/transfer.rst, on a clean clone of commit
       fbb58a0): the model is 15.9 mV from the extracted pixel and core at 0
       fF and within 5.4 mV from 3 to 30 fF. The first record of this run,
       with the first buffer, gave 14.0 and 6.0 mV.
       The unbounded case (0.531 V) is the model alone, run in
       model/sweep.sv with the same figures and gate_floor set to -10 V,
       against 0.602 V on the extracted transistors in that record.
   * - R17
     - A model bench that takes CR and CS from the currents of the pulse
       lines while the gate alone is driven counts the column's coupling to
       VA and VB in them (0.3 fF to VA in the extracted pixel).
     - moderate
     - Each pulse line is driven in turn with the gate held
       (doc/failures.rst, item 17).
     - model row at every corner in both modes.

4. Fourth Round
---------------

Once every row of the specification was met with the pixel and the core
extracted, the drawn column was measured against the converter that follows
it (R18 to R21), and the plan for going beyond the specification was reviewed
in the same way (R22 to R28). R23 and R27 concern a standby mode that is not
built yet. R29 to R31 were found while the work below was done. The figures
marked CI come from ``bash .ci/run`` on a clean clone of commit fbb58a0,
with the pixel and the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - A 40 mV pp sine on VDD between 1 and 5 MHz put 24 to 37 mV pp on the
       output through the read window. The PMOS second stage had Cc from its
       gate, which the first stage's PMOS mirror holds to VDD, to the output,
       so above the dominant pole the output followed VDD.
     - serious
     - The buffer is a folded cascode into an NMOS second stage, and both
       ends of Cc refer to ground. The output's pull-up is three fingers of
       the column's source mirror, on its filtered gate line, so VDD ripple
       moves neither Cc nor the output current.
     - ripple_low, ripple_mid and ripple_high rows at every corner in both
       modes (bench/ripple.spice): at most 0.59 mV pp (ff_hot, fast row, 3.3 MHz) (CI), against 36.9 mV pp
       on the first buffer (doc/ripple_before.dat). The planted fault
       cc_to_fold_bias is caught by ripple_high.
   * - R19
     - The buffer was the largest noise term (125.7 of 169.1 uV at tt), so
       the stretch of 150 uV was missed.
     - moderate
     - Cc of 3.75 pF, a 6 pF MOS output capacitor, folding sources and a
       mirror of low gm, the mirror degenerated by 250 kOhm.
     - noise_goal row (at most 140 uV) and noise_stretch: 138.68 uV in a fast row and 134.92 uV in a slow one (CI).
   * - R20
     - Only single cells were checked by DRC and LVS, while the pixel abuts
       on four sides and the cores at the 50 um pitch.
     - moderate
     - layout/corner.tcl places 2 x 2 pixels over two cores exactly as they
       abut, and cir/corner.spice joins the same cells.
     - signoff/corner.toml: DRC of both decks and LVS of the corner, and the
       swing of both columns with the neighbours at opposite extremes,
       318.3 mV at worst (ff_hot, slow row) (CI).
   * - R21
     - The slow row drew 17.0 uA against 20 uA, and the buffer took the same
       9.4 uA in both modes.
     - moderate
     - The buffer draws 5.4 uA with its pull-up, in both modes.
     - current_slow_goal row (at most 16 uA): 11.73 uA (CI).
   * - R22
     - 25 nW a pixel at 30 Hz allows 3.33 uA a column on average, so fast
       rows may draw at most 20 uA, where the plan allowed 32 uA.
     - serious
     - As R21, and the follower and bias chain are unchanged.
     - current_fast_goal row (at most 20 uA): 18.93 uA (CI). The
       power figure itself belongs to the standby mode.
   * - R24
     - The buffer's noise was thermal, set by Cc and by the load's gm
       against the input pair's, so a larger input pair bought nothing.
     - serious
     - As R19. The folding sources' and mirror's share was cut by their own
       long devices and the mirror's degeneration (doc/failures.rst, item
       21). The read window opens at 6.0 us.
     - noise_goal row, with each device listed by the noise bench.
   * - R25
     - A sine at 250 kHz in a fast row (125 kHz slow) puts its whole 40 mV pp
       between the two samples, and the drawn column's supply-step
       sensitivity scaled to 40 mV was 1.1 to 1.5 mV.
     - serious
     - The ripple bench places the sine's extremes on the two sample
       instants at every frequency, and runs 125 and 250 kHz at both signs
       in both modes.
     - ripple_shift row (at most 2 mV): 1.34 mV at worst (ss_cold, fast row, 250 kHz) (CI).
   * - R26
     - The corner is a parent of the pixel and the core and hides their own
       layouts, so listing it beside them would move their rows off their
       own extractions.
     - serious
     - The corner has a configuration of its own, signoff/corner.toml, with
       limits of its own (its two swing rows and its width). The pixel,
       core and column configurations are unchanged.
     - The reports of signoff/pixel.toml and signoff/core.toml still judge
       swing and settle on the pixel's and the core's own extractions (CI).
   * - R28
     - A 40 mV pp sine about 1.62 or 1.98 V leaves the supply range.
     - moderate
     - The sine is centred on 1.64 V and 1.96 V at those corners.
     - The ripple bench prints the lowest and highest VDD of every run,
       1.62 to 1.66 V at ss_cold and 1.94 to 1.98 V at ff_hot (CI).
   * - R29
     - With the larger Cc the buffer was still moving when the hold opened.
       While it settled, its input pair's tail followed the error and drew
       charge from H through the input device's gate, up to 5 mV, and the
       settling figure missed by up to 7.9 mV in a fast row. The rise back
       to VC at a row's end was limited by the pull-up and left the next
       row's clamp opening up to 185 mV off.
     - serious
     - Input devices of a third of the gate area, folding sources above the
       tail current, Cc of 3.75 pF, and the pulse one clock after the clamp
       opens (2.2 us), which leaves the buffer 1.8 us before the hold opens
       (doc/failures.rst, items 22 to 24 and 27).
     - settle row at every corner in both modes, with its first row after
       run against a settled row: 0.593 mV at worst in signoff/column.toml and 0.626 mV in signoff/core.toml (ff_hot, fast row) (CI).
   * - R30
     - The cores' iref lines meet at the seam, so in the array all 320
       reference diodes sit on one iref net.
     - minor
     - None in the layout. The iref pin is specified as 1 uA for each
       column into a shared line (datasheet, section 2), and the corner's
       bench draws 1 uA for each of its two columns.
     - signoff/corner.toml, LVS with iref as one port.
   * - R31
     - The cores' vdd and vss channels stop 2 um short of the seam, and the
       pixels' vss and vr lines meet nothing in the core, so abutment alone
       leaves each column's supplies apart.
     - minor
     - The chip's supply grid must strap them. The corner's schematic keeps
       vdd and vr for each column, and its vss pieces are declared joined by
       the level above.
     - signoff/corner.toml, LVS.

5. Fifth Round
--------------

A clean clone of the drawn column with the folded-cascode buffer passed CI,
but took close to the two hours that a two-core machine allows, and the
standby mode and the converter will add benches (R32). R44 was found while
the supply rejection rows were built. Run 0 is ``bash .ci/run`` on a clean
clone of commit baddb96, the design as it stood with each run printing its
CPU time, and run A the same on a clean clone of commit 8ede6be, each on
8 cores with an empty HOME. Run B is run A's command and commit pinned to
two cores with ``taskset -c 0,1`` (doc/cost.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - The sign-off took 6,832 CPU s (run 0). Every long bench was a
       transient of rows stepped at 5 ns or less, the sequencer benches
       carried a clock breakpoint every 100 ns, and the cc_to_fold_bias
       fault reran the ripple rows' bench at every corner.
     - serious
     - Each transient bench sets its largest step from what its figure
       needs, and keeps 5 or 10 ns where a longer step moved a figure
       (doc/failures.rst, items 36, 37 and 39). The frame bench takes its
       clock from a sine, and the settle bench stops its clock through the
       idle before run. The ripple bench sweeps every band in one run, and
       the psrr rows catch the Cc fault from an .ac run.
     - Cost table of every bench before and after (doc/cost.rst): 4,352 CPU s
       and 10.1 min of wall time on 8 cores (run A), and 3,407 CPU s and
       29.1 min pinned to two cores (run B). Every figure of run A
       lies within a tenth of its margin, or 0.02 mV for a settling, ripple
       or supply-step figure, of run 0's, and every fault is caught.
   * - R44
     - The stability bench took the phase margin as 180 deg plus the
       continuous loop phase at unity gain, so an uncompensated buffer
       whose phase had climbed past zero read 319 deg and met the row.
     - moderate
     - The phase is taken into (-360, 0] before the margin is formed
       (doc/failures.rst, item 38).
     - stability row at every corner: 65.4 deg at worst (ff_hot_caplow,
       slow row) (run A), unchanged from run 0.

6. Sixth Round
--------------

The column gained a standby mode between frames (R22, R23 and R27 of the
plan's review), and the buffer took the repairs of the last measurement
(R33, R34 and R43). R45 to R47 were found while this was done. Run C is
``bash .ci/run`` on a clean clone of commit 0afd141 on 8 cores with an empty
HOME and the shared folder beside it, which ended in SIGNOFF PASS on all
four configurations with all six faults caught. Run D is the same command
and commit pinned to two cores with ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The bench drew IREF (1 uA) and 0.1 uA more through its 10 MOhm
       source from the core supply, so no standby could reach 0.5 uA while
       the reference ran, and letting the filtered gate line go would cost
       50 to 65 us of wake through 3 MOhm and 4 pF.
     - serious
     - IREF is defined as none in standby, and every bench takes it from
       the subcircuit irefsource of bench/references.inc, which removes the
       current and its source impedance while standby is high. The gate
       line is not held on CF: a PMOS switch pulls it to VDD in standby,
       which turns every mirror branch, the buffer's bias and its pull-up
       off with no switch in any branch and no droop to recover. At wake
       an NMOS switch joins pg to the diode around the filter for the first
       40 clocks (8 us) of a 20 us wake, so CF charges at 1 uA from the
       diode (doc/failures.rst, item 40).
     - current_standby row: 1.45 nA at tt, against 0.5 uA (run C).
       settle_standby row of signoff/core.toml: 0.725 mV at worst (ff_hot,
       fast row) (run C). The settle row's first row after run now follows
       a wake too. The bypass_to_vss fault is caught by current_standby at
       247 uA (run C).
   * - R27
     - A 28.5 ms standby with the 5 MHz clock running through d_cosim
       would take hours a run, and a short one hides what the standby
       leaves for the first row.
     - moderate
     - bench/wake.spice stops its pulse clock 2 us into standby and starts
       it again 2 us before run rises, with a largest step of 20 us. The
       clock's own edges bound the step in the rows. With a 100 us standby
       at tt on the schematic core, the error moved by 0.006 mV between a
       largest step of 10 ns and of 20 us.
     - settle_standby row at every corner in both modes, 26 to 43 CPU s a
       run, 378.5 CPU s for its ten runs (run C).
   * - R33
     - The offset sigma was 4.19 mV from 30 samples, inside the scatter of
       its own estimate against the 5 mV limit.
     - moderate
     - A sensitivity run of the buffer alone gave 3.15 of its 3.45 mV to the
       input pair, which is widened from 6 to 9 um (the kick-back onto H
       grows with its area, doc/failures.rst, item 44).
     - offset row: 2.19 mV from 30 samples (run C), 2.89 mV from 300
       samples (``signoff sim signoff/column.toml offset --corner tt
       --samples 300`` on commit 0afd141). settle row: 0.746 mV at worst on
       the extracted core (ff_hot, fast row) (run C).
   * - R34
     - The folded cascode's systematic offset of -1.2 mV had made the
       crossings record's buffer-range row miss (1.29 against 1 mV).
     - minor
     - A matched lvt diode in series on each side of the mirror (xm7a,
       xm7b) puts the mirror's drains, and the cascodes' drains, at equal
       voltages.
     - buffer_range at tt: 0.047 mV worst over 0.72 to 1.32 V, against
       -1.23 mV. Crossings record (``make crossings`` on commit 9ca91d0):
       buffer_range row 0.442 mV at ff 85 C 1.62 V, met.
       Out-of-range record (``make out_of_range`` on the same commit):
       see R46.
   * - R43
     - The stability row broke the loop with the input at 1.0 V only.
     - moderate
     - The stability bench breaks the loop at 0.72, 1.0 and 1.32 V and
       prints each margin and the worst. Rz is raised from 55 to 60 kOhm
       and the mirror's gates are made smaller, which moves its pole up.
     - stability row: 68.6 deg at worst (ss_cold, 1.32 V) (run C). The
       buffer before gave 64.1 deg at worst at the three levels
       (ff_hot_caplow, 1.32 V, the new bench by ``signoff sim
       signoff/column.toml stability`` on a copy of commit b28200b). The
       aim of 72 deg is not reached, see R47.
   * - R45
     - The first row after run reads with the buffer settled from the
       wake, where every other row starts from the previous row's read
       value, so the wider pair's kick-back when the hold opens differs by
       more between them. The settle row's worst on the extracted core rose
       from 0.632 mV (run A, section 5) to 0.746 mV (ff_hot, fast row,
       run C).
     - moderate
     - Open. Opening the hold later in the row, once the buffer has
       settled from the pulse, would remove most of the difference and
       let the pair grow further.
     - settle and settle_standby rows, 0.25 mV of margin at worst (run C).
   * - R46
     - In the out-of-range record, the row after an open bolometer read
       1.657 mV off a normal row at ss_cold in a fast row, against the
       record's own 1 mV. The open pixel leaves the output at 0.51 V, and
       once the hold closes at the row's end the output rises towards VC at
       only 0.15 V/us, the buffer's upward slew, which the 1.5 uA pull-up
       into the 6 pF output capacitor bounds. A probe of the same deck on the schematic core showed it
       still 57 mV short of the normal column when the hold opens, and H
       then drifting by 1.28 mV through the read window. The buffer before
       the level shifters gave 0.917 mV and the new one 1.284 mV there.
     - moderate
     - Open, listed in signoff/pending. Closing the hold with the clamp,
       1 us earlier, or a fourth pull-up finger (0.5 uA more, within the
       20 uA goal) would give the output more time or more slew. The
       record is not part of ``make test``.
     - ``make out_of_range`` on commit 9ca91d0 (doc/out_of_range.rst).
   * - R47
     - The stability aim of 72 deg is missed by 3.4 deg at ss_cold.
     - minor
     - Rz near 64 kOhm or a smaller output capacitor would reach it, at
       the cost of a slower tail in the read window or about 2.5 uV more
       noise. Both are left for the next round.
     - stability row, 68.6 deg against 60 deg (run C).

7. Seventh Round
----------------

The row driver was drawn and signed off on its own extraction, and the array
corner gained two row drivers beside its two columns (R20, R26 and R31). R48
to R51 were found while this was done. Run H is ``bash .ci/run`` on a clean
clone of commit fd726cc on 8 cores with an empty HOME and the shared folder
beside it, which ended in SIGNOFF PASS on all five configurations with all
seven faults caught.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The row driver was schematic, so the joints of the row lines with
       the pixel's edge were judged by no DRC or LVS.
     - moderate
     - layout/rowdrv.tcl draws the row driver as a 27 x 50 um cell whose
       rst, sel, va and vb leave its right edge on the pixel's metals and
       heights, with its rails running to both edges. The corner stacks two
       of them at the pixels' left.
     - signoff/rowdrv.toml: DRC, LVS and the locked swing row, 346.76 mV at
       worst (ff_hot, slow row), row driver extracted (run H).
       signoff/corner.toml: DRC and LVS of the two columns and of the whole
       corner, swing of each column 317.93 mV at worst, corner extracted (run H).
   * - R26
     - With the row drivers in it, the corner is 127 um wide, so its width
       no longer measures the two columns' pitch.
     - moderate
     - The two columns are a cell of their own (colpair, cir/colpair.spice),
       listed beside the corner in signoff/corner.toml, and the pitch row
       judges colpair's width with the same limit of 100 um.
     - pitch row: 100 um (run H).
   * - R31
     - The cores' vdd and vss channels stopped short of the seam, and the
       pixels' vss lines met nothing in the core.
     - minor
     - A vdd rail along the core's bottom edge and a vss rail along its top
       run across the whole width, and a stub on the top edge takes the
       pixel column's vss line. The corner's schematic now has one vdd for
       the cores, and its configuration no longer declares vss joined by
       the level above. The row drivers' vss meets the columns' vss only
       through the substrate, which the extraction joins, so the chip's
       grid must strap them (datasheet, section 5).
     - LVS of colpair and corner (run H). A copy with the vdd rail 1 um
       short of the right edge failed colpair's LVS with vdd open, and one
       with the vss stub 0.2 um short failed both, see R48.
   * - R48
     - vss was labelled on each of its four pieces in the corner, and a
       piece that reaches a label only through the substrate passed LVS as
       joined (doc/failures.rst, item 54).
     - serious
     - vss is labelled once in colpair and once on the lower row driver,
       so every other piece must reach a label in metal.
     - LVS of colpair and corner (run H), and the copy with the stub cut
       failing both.
   * - R49
     - bench/rowlines.spice timed idle lines from the first crossing of the
       run, which another line's edge can cause, and printed negative edge
       times (doc/failures.rst, item 55).
     - minor
     - Each search starts at its own input edge.
     - ``signoff sim signoff/column.toml rowlines`` at every corner on
       commit fd726cc (datasheet, section 5). The bench judges no row.
   * - R50
     - The offset row's 30 samples read 3.01 mV in run H against 2.19 mV in
       run C, with no change to the core's devices. The extracted row driver
       has 20 device fingers where the schematic has 14 devices, which
       changes the mismatch values that each fixed seed draws for the core:
       with the row driver as schematic, the same 30 samples of the same
       commit read 2.19 mV again.
     - minor
     - None in the design. 300 samples read 2.74 mV (``signoff sim
       signoff/column.toml offset --corner tt --samples 300`` on commit
       fd726cc, pixel, row driver and core extracted), against 2.89 mV on
       commit 0afd141.
     - offset row, 3.01 mV against 5 mV, extracted (run H).
   * - R51
     - The extracted row driver costs the column's benches 13 to 15 % more
       time for each time point. With the same 39,000 time points, the
       column's settle run at tt in a fast row took 50.2 s of transient
       analysis against 44.4 s with the row driver as schematic, in runs
       side by side on an otherwise idle machine. About two thirds of it is
       the wiring capacitance and one third the six extra fingers
       (doc/cost.rst, section 6). On the day of runs H to N the machine ran
       1.4 to 1.9 times slower than in runs D and F, and every 8-core run
       of that day missed the budget of 15 min, run J of the commit before
       this work too (15.3 min). The last runs took 15.3 min on 8 cores
       (run M) and 40.5 min on two (run N).
     - moderate
     - Open. Drawing the 8 and 12 um PMOS as single fingers would remove
       the extra devices and some of the wiring.
     - CI times of README.md, section 3, runs H to N.

8. Eighth Round
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R52
     - At ss, 85 C, capacitors high, the buffer was 68 mV off H as the
       hold opened (doc/failures.rst, item 56).
     - serious
     - Hold opens 2.6 us after the pulse; buffer bias tracks the
       reference diode.
     - signoff/hot.toml: 0.443 mV (run P).

9. Ninth Round
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R53
     - First row after a wake 4.60 mV off at ss, 85 C, 1.98 V: the NMOS
       bypass was near threshold (doc/failures.rst, item 57).
     - serious
     - CMOS bypass switch, its inverter's PMOS drawn long.
     - signoff/hot.toml: 0.577 mV (run W).
   * - R54
     - The pin table gave iref as 1 uA with no bound below it, and the
       fast rows' settling at ss_cold rests on that current.
     - moderate
     - iref is at least 1 uA; rows are not specified below it.
     - doc/datasheet.rst, section 2.
   * - R55
     - Fast 16 fF row after a 6 fF row 1.32 mV off at ff_hot_caplow: the
       hold switch stepped H by 16.6 mV (doc/failures.rst, item 58).
     - serious
     - Minimum switch next to H.
     - signoff/fast_hot.toml: 0.437 mV (run Y).
