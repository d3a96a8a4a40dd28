.. ===========================================================================
.. datasheet.rst  Datasheet of the nanobolocolumn readout column
.. ===========================================================================

nanobolocolumn Readout Column
=============================

1. Description
--------------

nanobolocolumn is one readout column of an uncooled thermal camera with
capacitive microbolometer pixels, in the SKY130 PDK. The camera's array has
320 columns of 240 pixels. Each pixel pulses its bolometer CS and a 16 fF
MIM reference CR in anti-phase from the pulse rail, and a PMOS source
follower with its well on its source copies the floating gate onto the
column line. The column core clamps the line on CCL, lets the pulse move the
clamped node X together with the hold capacitor CH, opens the hold switch
and buffers H at unity gain. Both samples fall inside one release of the
pixel's reset switch, so the reset kT/C noise and the follower's VGS
cancel. The output falls as CS falls below CR and is read by a later
single-slope converter. The buffer is a folded cascode into an NMOS second
stage with Miller compensation, so both ends of its compensation capacitor
and the source of its second stage refer to ground, and its pull-up is three
fingers of the column's source mirror on the filtered gate line. VDD ripple
therefore reaches the output neither through Cc nor through the output
current. A sequencer with a 240-row decoder (rtl/readout.sv)
times the rows, and a row driver (cir/rowdrv.spice) buffers each row's
lines.

The signal path of one column is shown below.

::

   VA --||-- CS (bolometer)               pulse rail (vpulse)
   VB --||-- CR 16 fF MIM                 rowdrv drives rst, sel, VA and VB of 320 pixels a row
               |
   VR --MRST-- G --MP (pfet_01v8_lvt, well on source)-- col --+-- colbias (cascoded PMOS source, fast/slow)
                     |                                        |  239 unselected pixels on the line
                 MSEL (in MP's drain)                        CCL
                     |                                        |
                    vss                          VC --clamp-- X --hold-- H -- CH
                                                                         |
                                                                      buffer (folded-cascode Miller, unity gain) -- out (200 fF load)

   readout.sv (sequencer and row decoder) -- row_rst, row_sel, row_pulse, clamp, hold, read, row_fast

The blocks and their sources are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Netlist or source
     - Layout script
   * - Pixel
     - cir/pixel.spice
     - layout/pixel.tcl
   * - Row driver
     - cir/rowdrv.spice
     - layout/rowdrv.tcl
   * - Column core (colbias, cds, buffer)
     - cir/column.spice
     - layout/core.tcl
   * - Array corner (two row drivers beside 2 x 2 pixels over two cores)
     - cir/corner.spice, cir/colpair.spice (the two columns)
     - layout/corner.tcl
   * - Sequencer and row decoder
     - rtl/readout.sv, rtl/sequencer.sv, rtl/rowdecoder.sv
     - the stock flow of the flow rows
   * - Real-number model
     - model/column_model.sv
     - none

2. Pins
-------

The column core's pins (subcircuit column of cir/column.spice) are listed
below. Digital inputs swing from 0 to VDD, and a switch is closed while its
control is high.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - col
     - inout
     - analog, 1.0718 V with the gate at VR (tt, noise run of section 5)
     - Column line. The core's current source feeds the selected pixel's
       follower through it.
   * - out
     - output
     - analog, 0.6016 to 1.4449 V for CS from 0 to 30 fF (tt, fast row,
       doc/transfer.rst)
     - Buffered output, valid while read is high
   * - vc
     - input
     - 1.20 V
     - Clamp level of X and H
   * - iref
     - input
     - At least 1 uA drawn from the pin while awake, none in standby.
       The rows are not specified below 1 uA.
     - Bias reference of the column current and the buffer. The iref
       lines of abutting cores meet, so an array of 320 columns draws 320
       uA from one shared line. The bias generator must stop the current
       while standby is high and restart it when standby falls.
   * - fast
     - input
     - digital
     - High selects the fast row's column current. Driven by row_fast.
   * - standby
     - input
     - digital
     - High pulls the bias gate line to VDD, which turns off the column
       source, the buffer and its bias. The output is undefined. Driven by
       the sequencer's standby.
   * - bypass
     - input
     - digital
     - High joins the bias gate line to the reference diode around its
       3 MOhm filter, so that the filter capacitor charges in the wake.
       Driven by the sequencer's bypass.
   * - clamp
     - input
     - digital
     - Closes the clamp switch from VC to X
   * - hold
     - input
     - digital
     - Closes the hold switch from X to H
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - Supply of the core
   * - vss
     - supply
     - 0 V
     - Ground

The row driver's pins (subcircuit rowdrv of cir/rowdrv.spice) are listed
below with the edge of the 27 x 50 um cell where each leaves it. Heights are
from the cell's bottom edge, which lines up with the bottom edge of its
pixel row, and the outputs meet the pixel's row lines on the same metal at
the same height. The rails run on metal2 from the bottom edge to the top, so
that stacked drivers share them.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Edge, metal and height
     - Function
   * - rst_in
     - input
     - left, metal1, 42.95 um
     - Row reset from row_rst. Driven by two inverters, the second with a
       weak NMOS (0.42/2 um), so that rst takes 0.44 to 0.48 us to fall
       (section 5).
   * - sel_in
     - input
     - left, metal1, 21.45 um
     - Row select from row_sel
   * - pulse_in
     - input
     - left, metal1, 32.2 um
     - Row pulse from row_pulse
   * - rst
     - output
     - right, metal1, 36.5 to 37.0 um
     - Reset line of 320 pixels, 0 to VDD
   * - sel
     - output
     - right, metal1, 15.0 to 15.5 um
     - Select line of 320 pixels, 0 to VDD
   * - va
     - output
     - right, metal3, 44.0 to 45.0 um
     - Bolometer pulse line, 0 to vpulse while pulse_in is high
   * - vb
     - output
     - right, metal3, 34.5 to 35.5 um
     - Reference pulse line, vpulse to 0 while pulse_in is high
   * - vdd
     - supply
     - metal2 rail at x = 2.0 to 3.2 um
     - Supply of the inverters, 1.62 to 1.98 V
   * - vpulse
     - supply
     - metal2 rail at x = 3.6 to 4.8 um
     - Pulse rail, 1.2 V, and the n-well of the VA and VB stages
   * - vss
     - supply
     - metal2 rail at x = 0.4 to 1.6 um
     - Ground

The logic's pins (module readout of rtl/readout.sv) are listed below. Every
output is registered on the rising clock edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - clk
     - input
     - digital, 5 MHz
     - Row clock, 100 periods to a fast row
   * - rst_n
     - input
     - digital, low active, asynchronous
     - Reset. Every row's reset is closed, row 0 is selected, clamp and
       hold are closed, and standby and bypass are high.
   * - fast
     - input
     - digital, synchronised
     - Mode pin, taken at the start of each row
   * - run
     - input
     - digital, synchronised
     - Rows are read while it is high
   * - row[7:0]
     - output
     - digital
     - Number of the row being read
   * - row_rst[239:0]
     - output
     - digital
     - Per-row reset. High closes the pixels' reset switches.
   * - row_sel[239:0]
     - output
     - digital
     - Per-row select. One row is selected at every time, also in reset
       and standby.
   * - row_pulse[239:0]
     - output
     - digital
     - Per-row pulse. High raises VA to the pulse rail and takes VB to
       ground through the row driver.
   * - clamp
     - output
     - digital
     - To the core's clamp pin
   * - hold
     - output
     - digital
     - To the core's hold pin
   * - read
     - output
     - digital
     - High over the read window, where a converter starts its ramp
   * - row_fast
     - output
     - digital
     - Mode of the current row, to the core's fast pin
   * - standby
     - output
     - digital
     - High from reset and between frames, once no row is being read. To
       the core's standby pin and the bias generator.
   * - bypass
     - output
     - digital
     - High in standby and for the first 40 clocks of the wake. To the
       core's bypass pin.

3. Operating Conditions
-----------------------

The column is specified at the five corners of signoff/column.limits.toml,
which are listed below. The capacitor corners pair with the process so that
each extreme of the MIM reference is met at both ends of the process.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -20
     - low
   * - ff_hot
     - ff
     - 1.98
     - 85
     - high
   * - ss_cold_caphigh
     - ss
     - 1.62
     - -20
     - high
   * - ff_hot_caplow
     - ff
     - 1.98
     - 85
     - low

signoff/hot.toml adds a corner of the project's own, ss at 85 C with
resistors and capacitors high, where the buffer is slowest and the bias
wakes slowest, with exactly 1 uA drawn from iref (irefexact = 1 in
bench/references.inc). Its rows allow 1 mV each and read, at worst, with
the pixel, row driver and core extracted (run Y of README.md):

- settle_step, a 6 fF row after a 16 fF row against the same rows with
  every interval doubled, at 1.62 and 1.98 V: 0.207 mV, at 1.62 V in a
  fast row;
- settle_run, the settle bench's first row after run against its settled
  fourth row, at 1.98 V: 0.598 mV in a fast row and 0.158 mV in a slow one;
- settle_standby, the first row after a 28.5 ms standby against the last
  row before it, at 1.98 V: 0.574 mV in a fast row and 0.042 mV in a slow
  one.

signoff/fast_hot.toml draws exactly 1 uA from iref at the locked corner
ff_hot_caplow, where the buffer's loop is least damped, and reads a 16 fF
row after a 6 fF row against the same rows with every interval doubled, in
fast rows. That row, settle_rise, allows 1 mV and reads 0.437 mV (run Y).
``make crossings`` reads it at ff and at ss, 85 C, 1.62 V, with resistors
and capacitors low: 0.457 and 0.477 mV (doc/crossings.rst).

The benches apply the levels and loads below (bench/references.inc,
bench/column_tb.inc and bench/array.inc).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Pulse rail (vpulse)
     - 1.2 V through 10 Ohm
   * - Reset level VR
     - 0.58 V through 100 Ohm
   * - Clamp level VC
     - 1.20 V through 100 Ohm
   * - Bias reference IREF
     - A 1 uA sink from iref to ground, with 10 MOhm from iref to ground
       beside it, while standby is low, so 1 uA plus V(iref)/10 MOhm is
       drawn from the pin. Both are removed while standby is high.
   * - Output load
     - One MIM capacitor of 9.85 x 9.85 um, the 200 fF of the stability row
   * - Column line
     - 239 unselected pixels (reset closed, select open) and the sidewall
       junctions of 240 follower wells (14.30 um of perimeter each)
   * - Row lines
     - 319 more pixels with their bolometers, at the same CS
   * - Control inputs of the benches
     - Driven through 1 kOhm

4. Row Timing
-------------

A row is read in one release of the pixel's reset. The clamp opens with the
reset already open, the pulse moves the gate by the difference of CS and CR,
and the hold opens 2.6 us later, once X and H have settled and the buffer
has followed them: a 6 fF row after a 16 fF row falls 0.44 V, which the
buffer slews slowest at ss, 85 C with capacitors high (doc/failures.rst,
item 56). The phase edges are the constants of rtl/sequencer.sv at a 5 MHz
clock, and a slow row runs the same phases at half rate. Times are given below from the row's start, the clock
edge on which its select rises and the previous row's select falls.

.. list-table::
   :header-rows: 1

   * - Edge
     - Fast row (us)
     - Slow row (us)
   * - Row start, select rises
     - 0.0
     - 0.0
   * - Reset opens
     - 1.0
     - 2.0
   * - Clamp opens
     - 2.0
     - 4.0
   * - Pulse rises (VA to the pulse rail, VB to ground)
     - 2.2
     - 4.4
   * - Hold opens
     - 4.8
     - 9.6
   * - Read rises
     - 6.0
     - 12.0
   * - Read and pulse fall, reset and clamp close
     - 19.0
     - 38.0
   * - Row end, hold closes with the next row's start
     - 20.0
     - 40.0

A frame of 240 rows takes 4.8 ms in fast rows and 9.6 ms in slow rows, and
its first row starts 20 us after the wake below. The
frame bench measured a row of 20 us fast and 40 us slow from the read
window's edges at every corner (run 1 of section 5, extracted). The mode pin is taken at a row's start, so a
change of fast within a row takes effect at the next row.

Every row line has its own register in rtl/rowdecoder.sv, loaded from the
sequencer's next state, so the 720 row lines and the column's clamp, hold and
read switch together on the clock edge and never glitch while the row number
changes. Reset (rst_n) closes every row's reset, selects row 0, closes the
clamp and hold and raises standby and bypass. The fast and run pins pass
two-flop synchronisers, so a pin change reaches the rows two or three clocks
later.

The column sleeps between frames. When run falls, the row in progress is
finished, and standby and bypass rise on the clock edge on which it ends, so
standby is never high inside a row. The core then pulls its bias gate line
to VDD, the bias generator stops IREF, and the clock may be stopped. When run
rises again, standby falls on the edge that takes the synchronised pin, and
the wake below starts. A wake always runs to its end, and a row starts after
it only if run is still high. A run that falls and rises again inside a row
leaves the rows running. The edges of a wake are listed below, in clocks and
microseconds from the edge on which standby falls, in both modes. The gate
line's level at bypass fall is from the wake bench of signoff/hot.toml with
the gate line probed, on the extracted pixel, row driver and core of commit
660be12, with exactly 1 uA drawn from iref: 0.24 mV above its level in the
last row before standby in slow rows and 0.27 mV in fast rows, where the
NMOS bypass alone left it 38.8 and 36.7 mV above.

.. list-table::
   :header-rows: 1

   * - Edge
     - Clocks
     - Time (us)
   * - standby falls, IREF restarts and the diode charges the filter
       capacitor through the bypass, a CMOS switch whose NMOS half conducts
       at low VDD and PMOS half at high VDD
     - 0
     - 0.0
   * - bypass falls, the filter is in the gate line again, with the gate
       line within 0.3 mV of its settled level at ss, 85 C, 1.98 V
     - 40
     - 8.0
   * - First row starts
     - 100
     - 20.0

5. Performance
--------------

The tables below are generated by bench/datasheet.tcl (the write step of
``make results``) on a clean clone of commit 3126a05. Their extracted figures
come from the sign-off run of ``bash .ci/run`` on that clone (run 1, which
records no commit of its own; run Y of README.md), and the model's from a
model run on the same clone (run 2), after it had taken commit 1cb0658,
which changes the Makefile alone, and while its tree held the new
doc/crossings.rst. The schematic view was not run again for this design, so its
column says "not run". The logic and flow rows have one view only, the RTL
in Icarus and the stock flow, and their figures stand in the extracted
column.

.. include:: results.rst

The logic testbench (tb/logic_tb.sv) runs 694 rows of the 240-row logic
around the model, 347 fast and 347 slow, with the fast pin flipped inside
four rows, 412 wakes and run toggled at every clock of a row and of the wake
in both modes. It checks the phase order and clocks of every row, the read
window, the resets outside a row's release, exactly one select at every edge
with no gap, the mode taken at a row's start, the wrap from row 239 to row 0,
standby rising only at a row's end, bypass falling 40 and the first row
starting 100 clocks after standby falls, no torn row, static outputs with the
clock stopped for 142,500 periods in standby, the model silent in standby,
and the model's output at every read against the bench's own closed-form
value, to 0.1 mV. The reset test (tb/reset_tb.sv) counts every one of the 734
output bits that is unknown in eight reset stages, with the fast and run pins
at X, 0 and 1. The stock flow placed 2617 cells, routed them with no DRC or
antenna violation, and met setup by 7.365 ns at the slow corner (ss, 100 C,
1.60 V) and hold by 0.158 ns at the fast corner (ff, -40 C, 1.95 V), each
timed alone on the routed parasitics with a 5 % derate (run Y of README.md,
``bash .ci/run`` on a clean clone of commit 3126a05).

Seven planted faults, each a patch in tests/faults/ whose first lines say
that it is a deliberate test bug, are applied by ``signoff run`` to a copy
of the project and must each fail the check listed below. The model's
follower shift under the follower fault comes from ``signoff sim
signoff/column.toml model --corner tt`` on a copy of commit e7ee3c3 with the
patch applied, the pixel and core extracted. The other figures come from the
fault checks of run Y.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - hold_to_vdd
     - CH returned to VDD in the netlist and the layout
     - supply_step row, signoff/column.toml
   * - follower_regular_vt
     - Follower drawn and netlisted as a regular-threshold PMOS, which
       moves the model's follower shift from 0.50 to 1.10 V at tt
     - swing row, signoff/column.toml (209.4 mV at ss_cold, fast row)
   * - late_clamp
     - Clamp released at clock 14 of a fast row, after the pulse's edge
     - logic_bench row, signoff/column.toml
   * - well_on_vr
     - Follower's n-well tied to VR in the layout
     - LVS, signoff/pixel.toml
   * - cc_to_fold_bias
     - Cc's top plate joined to the buffer's fold bias line, which follows
       VDD, in the netlist and the layout
     - psrr_high row, signoff/column.toml
   * - bypass_to_vss
     - The filter bypass switch returned to the vss channel instead of the
       iref channel, in the netlist and the layout, so that it discharges
       the gate line in standby
     - current_standby row, signoff/column.toml (268.2 uA at tt, against
       0.5 uA)
   * - va_vb_swapped
     - The row driver's VA stage runs up to metal3 at the vb line's height
       and the VB stage at the va line's, while the va and vb ports stay
       where the pixel takes them
     - LVS, signoff/rowdrv.toml

The output noise at 16 fF and tt is listed below by term, from the noise
run of ``bash .ci/run`` on a clean clone of commit 3126a05 (run Y), with the
pixel and the core extracted. It is an estimate from .noise with the CDS transfer
and the clamp and hold kT/C added, because ngspice has no periodic noise
analysis. The buffer term is the output noise while H is held, from 1 Hz to
1 GHz, and the follower term holds the pixel, the column source and its
bias, and the buffer's noise on H before the hold opens, after CDS.

.. list-table::
   :header-rows: 1

   * - Term
     - Fast row (uV rms)
     - Slow row (uV rms)
   * - Clamp kT/C
     - 39.35
     - 39.35
   * - Hold kT/C
     - 77.51
     - 77.50
   * - Follower, source and bias after CDS
     - 72.11
     - 66.16
   * - Buffer, H held
     - 78.31
     - 78.32
   * - Total (root sum of squares)
     - 137.44
     - 134.41

The supply ripple rows apply a 40 mV pp sine on VDD through a whole row at
6 fF, centred 20 mV inside the supply range at the 1.62 V and 1.98 V
corners, with its zero crossing halfway between the two samples, 2.8 us
apart in a fast row, so that its extremes fall on them near 180 kHz in a
fast row and 90 kHz in a slow one. The worst figure at each frequency over
the five corners and both modes, from the same run, is listed below. The read value's shift is taken
against a quiet supply at the same level. The ripple is the output's whole
swing in the read window, so it holds any settling there too. At ff_hot in
a fast row the output still falls by 0.24 mV through the window with a quiet
supply, which puts that corner at the top of most rows.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Output ripple in the read window (mV pp)
     - Where
     - Shift of the read value (mV)
     - Where
   * - 10 kHz
     - 0.243
     - ff_hot, fast
     - 0.209
     - ff_hot_caplow, slow
   * - 33 kHz
     - 0.263
     - ff_hot, fast
     - 0.408
     - ff_hot_caplow, slow
   * - 90 kHz
     - 0.355
     - ff_hot, fast
     - 0.992
     - ss_cold, slow
   * - 100 kHz
     - 0.272
     - ff_hot, fast
     - 0.984
     - ss_cold, slow
   * - 125 kHz
     - 0.256
     - ff_hot, slow
     - 1.134
     - ss_cold, fast
   * - 180 kHz
     - 0.484
     - ff_hot, fast
     - 1.386
     - ss_cold, fast
   * - 250 kHz
     - 0.375
     - ff_hot, slow
     - 1.060
     - ss_cold, fast
   * - 420 kHz
     - 0.635
     - ff_hot, fast
     - 0.742
     - ff_hot_caplow, slow
   * - 1 MHz
     - 0.481
     - ff_hot, fast
     - 0.665
     - ss_cold, slow
   * - 1.7 MHz
     - 0.535
     - ff_hot, slow
     - 0.860
     - ss_cold, slow
   * - 3.3 MHz
     - 0.631
     - ff_hot, fast
     - 0.935
     - ss_cold, slow
   * - 7.7 MHz
     - 0.729
     - ff_hot, fast
     - 0.798
     - ss_cold, fast
   * - 10 MHz
     - 0.689
     - ff_hot, fast
     - 0.131
     - ff_hot, slow

The psrr rows take the same three bands from an .ac run of the extracted
column core in its read window (bench/psrr.spice), with the pixel's follower
and the column load on the column line, 20 mV of ripple on VDD and the hold
node floating on CH. H, X and the pixel's gate get their DC levels through
1e15 H inductors, which hold the operating point against the switches'
leakage and are open at every frequency of the sweep. Each band is swept
linearly, and its worst output ripple for 40 mV pp on VDD over the five
corners and both modes, from run Y, is listed below.

.. list-table::
   :header-rows: 1

   * - Band
     - Row
     - Output ripple (mV pp)
     - Where
   * - 10 to 125 kHz
     - psrr_low
     - 0.230
     - tt, fast
   * - 250 kHz to 1 MHz
     - psrr_mid
     - 0.422
     - ff_hot_caplow, fast
   * - 1.7 to 10 MHz
     - psrr_high
     - 0.504
     - ff_hot, slow

In the same run the high band lies within 0.10 mV pp of the ripple_high
row's transient figure at every corner and mode but ff_hot in a fast row,
where it reads 0.502 against 0.729 mV pp, 0.237 mV pp of which the quiet
run's output moves in the window. With the
cc_to_fold_bias fault applied, the same run's fault check read 27.0 to
214.9 mV pp. The CPU
cost of each bench and the settings that keep the sign-off within its budget
are given in doc/cost.rst.

The column's power per pixel over a frame is listed below for 240 rows at
tt. The power deck (bench/power.spice) runs the sequencer through a wake, two
rows and the start of standby, and takes the row, wake and standby currents
from the transient. Each frame then holds 240 rows, one wake of 20 us and
standby for the rest. The figures come from ``signoff sim signoff/column.toml
power --corner tt --at fast=1,0`` on the clone of run Y at commit 1cb0658,
with the pixel and the core extracted. The row current is 19.32 uA in a fast row
and 12.09 uA in a slow one, the wake draws 15.37 uA, and standby draws
1.43 nA. The project's
own row holds fast rows at 30 Hz to at most 25 nW.

.. list-table::
   :header-rows: 1

   * - Mode
     - Frame busy (ms)
     - 30 Hz (nW a pixel)
     - 60 Hz (nW a pixel)
   * - Fast rows
     - 4.82
     - 20.95
     - 41.88
   * - Slow rows
     - 9.62
     - 26.19
     - 52.37

At ff_hot (85 C) the standby current rises to 0.238 uA of junction and
subthreshold leakage (``signoff sim signoff/column.toml power --corner
ff_hot`` on the same commit). The
first row after a standby of 28.5 ms, what a 30 Hz frame of fast rows leaves,
is compared with the last row before it by the settle_standby row of
signoff/core.toml (bench/wake.spice) at every corner in both modes.

The row driver is signed off alone by signoff/rowdrv.toml, with its
extraction in the column of the swing bench and every other block as
schematic. Its swing at each corner is listed below, from run Y of
README.md (``bash .ci/run`` on a clean clone of commit 3126a05). Every other
configuration of ``make test`` simulates the same extraction wherever a
bench holds the row driver.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast row (mV)
     - Slow row (mV)
   * - tt
     - 385.29
     - 387.23
   * - ss_cold
     - 405.22
     - 408.45
   * - ff_hot
     - 345.27
     - 342.18
   * - ss_cold_caphigh
     - 374.19
     - 376.12
   * - ff_hot_caplow
     - 388.44
     - 389.94

The row lines' edges under a whole row of 320 pixels are listed below, each
timed from the driver's input edge, through 1 kOhm, to the line's arrival
within 1 % of its swing (bench/rowlines.spice, by ``signoff sim
signoff/column.toml rowlines`` at every corner on the clone of run Y at
commit 1cb0658, with the row driver and the pixel extracted). The reset's fall is slow by design, so
that most of the switch's channel charge returns to VR, and it ends within
0.48 us of a 1 us interval before the clamp opens.

.. list-table::
   :header-rows: 1

   * - Edge
     - tt (ns)
     - Worst (ns)
     - Worst at
   * - sel rise
     - 9.1
     - 11.7
     - ss_cold
   * - rst fall
     - 439
     - 478
     - ss_cold_caphigh
   * - rst rise
     - 11.7
     - 15.5
     - ss_cold
   * - va rise
     - 29.4
     - 49.0
     - ss_cold_caphigh
   * - vb fall
     - 23.1
     - 37.4
     - ss_cold_caphigh
   * - va fall
     - 21.1
     - 34.7
     - ss_cold_caphigh
   * - vb rise
     - 35.1
     - 48.6
     - ss_cold_caphigh

The array corner (signoff/corner.toml) places two row drivers beside 2 x 2
pixels over two cores. DRC of both decks and LVS pass on the two columns
(colpair) and on the whole corner. The cores' vdd rails, their vss rails and
the pixel columns' vss lines join by abutment, and LVS finds every device
on its net with vss labelled once in the two columns. The row drivers' vss
rail meets the columns' vss only through the substrate, so the chip's
supply grid must strap the two, and their vdd is a pin of its own (vddrow).
Each column swings by 313.89 mV at worst (ff_hot, slow row) with its
neighbour at the other extreme, on the corner's extraction with its two row
drivers, and the two columns are 100 um wide (run Y).

6. Plots
--------

The output level at the read time against CS at the typical corner is shown
below. The points are the extracted pixel and column core, and the curve is
the real-number model with the figures of its block runs on the extracted
cells, both from ``make transfer`` on a clean clone of commit fbb58a0
(doc/transfer.rst). From 6 to 30 fF the model lies within 0.8 mV of the
transistors. Below 6 fF it departs from them, by -5.4 mV at 3 fF and by
15.9 mV at 0 fF, where the model holds the
gate at its gate floor.

.. image:: transfer.png

A fast row at 6 fF at the typical corner is shown below, with the gate,
column, X, H and output above and the phases below. It was made by ``make
sim`` on the schematic, as its title says.

.. image:: frame_row.png

The output ripple against the frequency of the supply sine at tt is shown
below for the first buffer, a two-stage amplifier with a PMOS second stage
(``signoff sim signoff/column.toml ripple --corner tt`` at commit 43498cc,
doc/ripple_before.dat), and for the folded-cascode buffer (``make ripple``
on a clean clone of commit 07aa53e), both with the pixel and core extracted.
The first buffer's curve was taken with the hold at 4.0 us and the present
one with it at 4.8 us, and the sweep now holds 90 and 180 kHz too.

.. image:: ripple.png

The output noise density of the fast row at 16 fF is shown below, for the
sampled interval before and after the CDS weighting and for the held
interval. It was made by ``make noise_spectrum`` on a clean clone of commit
07aa53e, with the pixel and core extracted, for samples 2.8 us apart. The
curves hold every device of .noise, the clamp and hold switches included,
whose noise the row figure takes as the kT/C terms instead. The CDS-weighted
sampled curve therefore integrates to 112.40 uV rms against the follower
term of 71.02 uV, while the held curve (78.32 uV rms) matches the buffer
term.

.. image:: noise_spectrum.png

The pixel's layout is shown below, as drawn by layout/pixel.tcl and pictured
by ``make pictures`` from its GDS.

.. image:: pixel_layout.png

The row driver's layout is shown below, as drawn by layout/rowdrv.tcl and
pictured by ``make pictures`` from its GDS. The select stage is at the
bottom, the pulse predriver with the VA and VB stages in the middle, and the
reset stage at the top, with the rails at the left.

.. image:: rowdrv_layout.png

The column core's layout is shown below, as drawn by layout/core.tcl and
pictured by ``make pictures`` from its GDS.

.. image:: core_layout.png

The array corner's layout is shown below, as drawn by layout/corner.tcl from
the GDS of the three blocks and pictured by ``make pictures``.

.. image:: corner_layout.png

7. Model
--------

model/column_model.sv is a real-number model of the column, driven by the
sequencer's row lines in Icarus. It holds one gate level for each row and
moves it on the edges of reset and pulse, reads the column through a
measured follower table and follows X, H and the buffer through the clamp
and hold edges. The equations below are those of the model, with CS of the
row, and the model's figures in the names of its figure file.

::

   Ctot      = CS + cr + cg
   reset     gate = vr while the reset is closed
   release   gate = max(gate_floor, vr - release_charge / Ctot)
   pulse     gate = max(gate_floor, gate - vpulse * (cr - CS) / Ctot)    as VA rises and VB falls
             gate = max(gate_floor, gate + vpulse * (cr - CS) / Ctot)    as VA falls and VB rises
   column    col  = follower(gate), interpolated in the table, held at its ends
   clamp     X = vc while clamp is closed
             X = vc + clamp_step as clamp opens
   shared    X = X_clamped + ccl / (ccl + ch + cx) * (col - col_clamped), H = X
   held      H = X + hold_step + hold_slope * (X - vc) as hold opens
             X = X_held + ccl / (ccl + cx) * (col - col_held) afterwards
   output    out = vc + buffer_offset + buffer_gain * (H - vc), within out_low to out_high

A selected line count other than one makes the column level undefined, and
the output becomes NaN.

bench/model.tcl takes every figure from block runs at the corner it is run
at, on the cells that the sign-off configuration names, and writes them to
figures_fast.txt and figures_slow.txt. The figures of the typical corner in a
fast row are listed below, from ``signoff sim signoff/column.toml model`` on
a clean clone of commit fbb58a0 with the pixel and the column core extracted
(run 2 of section 5).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, fast row
     - Block run of bench/model.tcl
   * - vpulse, vr, vc
     - 1.200 V, 0.580 V, 1.200 V
     - Gate and follower, operating point of the bench levels
   * - follower table
     - slope 0.9276 and shift 0.4957 V at the released gate of a 6 fF row
     - Gate and follower, DC sweep of the gate from -0.8 to 1.4 V on the
       loaded column
   * - cr
     - 17.060 fF
     - Gate and follower, AC at 100 kHz with the gate held and each pulse
       line driven in turn, averaged over ten gate levels
   * - cg
     - 2.522 fF
     - Gate and follower, total gate capacitance less CS and CR, averaged
       over the gate's range in the 6 fF row
   * - release_charge
     - 1.5735 fC
     - Reset release through the row driver at 11 fF, gate step before the
       clamp opens times the gate's capacitance
   * - gate_floor
     - -0.3444 V
     - Gate floor, operating point with the current that the gate's
       capacitance discharges at the thermal voltage over the pulse to hold
       interval
   * - ccl, ch, cx
     - 2.0942 pF, 0.5455 pF, 0.0479 pF
     - Clamp and hold capacitors, AC probes of the core alone at the
       follower's level
   * - clamp_step
     - 2.293 mV
     - Clamp and hold steps, transient of the core alone at two column
       steps
   * - hold_step, hold_slope
     - 10.993 mV, 0.02206
     - Clamp and hold steps, from the same two transients
   * - buffer_gain, buffer_offset
     - 1.00009, -1.187 mV
     - Buffer transfer, DC sweep of VC with both switches closed
   * - out_low, out_high
     - 0.0009 V, 1.7962 V
     - Buffer transfer, ends of the same sweep

In the same run the model swung 356.22 mV from 16 to 6 fF in a fast row
against 356.10 mV on the transistors (0.032 %), and 357.60 mV against
357.81 mV in a slow row (0.060 %), where the model row allows 3 %. The
transistor swing comes from the swing bench's testbench with the same cells.
