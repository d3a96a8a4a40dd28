.. ===========================================================================
.. failures.rst  Design failures met, with cause and fix
.. ===========================================================================

Design Failures
===============

Each failure met while the column was designed is listed once, with its cause
and its fix. Items 1 to 8 come from ``signoff sim`` runs of the schematic on
the benches named. Items 9 to 15 were met while the pixel and the core were
drawn, and their figures come from the runs that each item names, with the
pixel and the core extracted unless it says otherwise.

1. Transmission gates wired with gate and drain exchanged
---------------------------------------------------------

The first cds netlist gave a singular matrix at the hold node, and the
operating point fell back to a transient one. Each transmission-gate device
had been written with its gate and drain nodes exchanged. The device lines now
follow the kit's terminal order (drain, gate, source, body).

2. Standard PMOS too slow to bias a cascode at 1.62 V
-----------------------------------------------------

A long pfet_01v8 needs about 1.3 V of VSG at 1 uA (tt) and 1.38 V at ss,
-20 C, so a standard-Vt diode cannot place a cascode gate low enough for a
cascode of the same type at 1.62 V. The cascodes and their bias diode are
pfet_01v8_lvt, while the mirror keeps the standard device.

3. Row start kicked the filtered gate line
------------------------------------------

With mirror devices of L = 4 um (about 1.9 pF of gate), every row start moved
the mirror out of triode and pulled the RC-filtered gate line by 15 mV. The
line recovers with its 12 us time constant, so the column drifted between the
two samples and the settle bench read 1.32 mV at tt, fast. The mirror devices
are now L = 1 um with a sixteenth of the gate area, and the error fell to
0.08 mV at tt, fast.

4. Reset switch leakage with the gate below ground
--------------------------------------------------

The gate capacitance Cg came out near 0.8 fF, well under the 4 fF assumed in
the level table, so at ff_hot with the reference capacitor high the gate fell
to about -0.2 V at 6 fF. A 0.42/0.5 um nfet_g5v0d10v5 leaks 1.2 nA there at
85 C (an operating-point deck of the switch alone), and the settle bench read
13 to 16 mV at ff_hot. Three changes followed. The reset switch became
0.42/4 um, which leaks 8 times less. The reset line now falls through a weak
pull-down, so most of the longer channel's charge returns to VR, and the
release step at ff_hot fell from 100 mV to 61 mV. VR moved from 0.47 V to
0.58 V, because bench/levels.spice showed 144 mV of unused column headroom at
ss_cold and 16 fF. The gate now stays above -0.08 V at ff_hot and drifts at
0.16 mV/us there (``signoff sim signoff/column.toml levels --corner ff_hot``).

5. Output buffer too slow for the hold
--------------------------------------

The output must follow the hold node within the 1.6 us between the pulse and
the opening of hold. A low-noise first cut (Cc of 5.45 pF, 3.6 pF on the
output and a 430 kOhm second-stage load) cut off its output device on the
falling step and was still 120 mV from the hold node when hold opened, and the
settle bench read 11.6 mV at tt, fast and 17.2 mV at ff_hot. The load became
140 kOhm, the tail 2 uA and Cc 3.64 pF, and the settle row is met at every
corner (worst 0.41 mV). The buffer now draws about 9.4 uA instead of the
planned 3 uA.

6. Standard PMOS load mirror lost the top of the buffer's range
---------------------------------------------------------------

A pfet_01v8 load needs about 1.17 V of VSG at 0.5 uA at ss, -20 C, so at
1.62 V its mirror node sat near 0.45 V and the input pair left saturation. The
follower error reached 214 mV at a 1.32 V input. The load is pfet_01v8_lvt,
with its area doubled to 40 um2 because the lvt PMOS matches about half as
well. The error over 0.72 to 1.32 V at ss_cold is now 0.29 mV
(bench/buffer_range.spice).

7. NMOS current sink too noisy for the buffer
---------------------------------------------

At this bias the kit's nfet_01v8 gives about 2.2 times 4kT gm of channel
noise, and a second stage with a 2 uA mirror sink and Cc of 2 pF put 280 to
380 uV rms on the output (1 Hz to 1 GHz, a .noise deck of the buffer alone
that is not kept). The second stage is loaded by a res_high_po resistor, and
Cc and the output node carried 3.64 pF each, and the buffer term of the
noise bench fell to 85 uV. Both capacitors were halved later (item 10).

8. Mismatched reference and nbias mirror
----------------------------------------

The first nbias mirror device (w = 1 um) and the reference diode (w = 2 um)
had different narrow-width thresholds, so 0.83 uA instead of 0.5 uA reached
the nbias diode at tt. The mirror device is now 0.42/1.2 um, which gives
0.45 uA.

9. Multiplied pixels that multiplied nothing
--------------------------------------------

An AC run of one pixel instanced with m = 319 showed 4.7 fF on the reset
line, the load of a single pixel. ngspice passes an instance's m into a
nested subcircuit only to the devices that carry an m of their own, and every
kit device is a subcircuit, so the 239 unselected pixels of the first column
loaded the column line with one pixel's devices and 239 times its wiring. Each
device line of cir/pixel.spice now carries m=1, and the extracted pixel gets
the same from layout/netlist.tcl (``make extract``), which every
configuration simulates. The row lines now carry 319 such pixels in place of
the estimated capacitors.

10. Buffer still slewing when hold opened, core extracted
---------------------------------------------------------

With the core drawn, the settle row read 2.66 mV at ff_hot in a fast row
(``signoff run signoff/column.toml`` on the first drawn core). The output
fell at about 0.3 V/us after the pulse and was still 14 to 20 mV above H when
hold opened, and a 9.3 fF wire coupling from the output to H, where the h stub
ran under Cc, carried part of the remaining movement onto the held node. Cc
and the output capacitor became one 30 um MIM unit each (1.82 pF), the h stub
no longer runs under Cc (0.6 fF left), and Rz went from 13 to 26 kOhm, which
took the phase margin of the extracted amplifier from 60.7 to 71.1 degrees at
ff_hot_caplow (``signoff sim signoff/column.toml stability``), and to 74.3
degrees with the mirror of item 16. The buffer's
noise term rose, and the noise stretch is missed (section 2 of the README).

11. Bias gate line kicked at the first row
------------------------------------------

The sequencer deselected every pixel in reset and idle, so the column rose to
VDD and the column source left saturation. The first row then started with a
kicked gate line and read up to 2.66 mV from a settled row at ff_hot. sel now
stays high through reset and idle, so a pixel with its reset closed always
holds the column, and the settling bench raises run after 60 us of idle, so
that its first row follows a run and not the simulator's own start.

12. Reset line too slow under a whole row
-----------------------------------------

Loaded by 320 extracted pixels, the reset line took 956 ns to fall within 1
percent of its swing at ss_cold (bench/rowlines.spice), which left 44 ns
before the clamp opens. Its pull-down is now 0.42/2 um instead of 0.42/4 um,
and the fall takes 477 ns.

13. Co-simulation lost after a reset of the run
-----------------------------------------------

A settling deck that ran the sequencer, called ``reset`` and ran again with a
doubled clock got no sequencer outputs in the second run (``mismatched
XSPICE/co-simulator input counts: 4/0``). The settling bench now runs one
transient in which the clock period doubles for exactly one row.

14. Flat extracted core in the noise listing
--------------------------------------------

The noise bench grouped devices by their instance paths, which a flat
extracted core does not keep, and failed with no noise source under the
buffer. Devices of the core are now grouped by the schematic names that their
nets keep (xcds_x, xbuf_xamp_n1), switches first.

15. Second GDS output without its resistor layer
------------------------------------------------

Writing the amplifier's GDS after the core's in one Magic session left out
the poly resistors' RPM layer, and LVS saw generic poly. layout/core.tcl moves
each of the amplifier's device cells away and back before the second write,
which restores the layer.

16. Bias mirror drawn in a larger ratio than simulated
------------------------------------------------------

The schematic's mirror devices were single devices 2, 15 and 22 um wide, and
the layout drew them as 1 um fingers, which LVS accepts as the same total
width. The narrow reference had a different threshold from the wide mirror
devices (item 8), so the schematic's follower current was below the ratio of
the widths. The drawn fingers gave the full ratio, 7.5 uA slow and 18.5 uA
fast, and the column drew 30.5 uA fast and 19.5 uA slow against limits of 40
and 20 (``signoff run signoff/column.toml`` with the core extracted). The
mirror is now 2, 10 and 14 fingers of 1/1 um, written in the schematic with m
as drawn, and the column draws about 24 uA fast and 17 uA slow.

17. Column coupling read as CR and CS in the model
--------------------------------------------------

The model bench first drove the gate alone and took CR and CS from the
currents of the VB and VA sources. Those currents also carried the column
line's own coupling to the pulse lines in the extracted pixel (0.3 fF to VA),
because the column follows the gate. The model then put the 6 fF gate step
19 mV too low and read a swing 1.9 % above the transistors at tt
(``signoff sim signoff/column.toml model --corner tt``). Each pulse line is
now driven in turn with the gate held, so its current is its coupling to the
gate alone, and the same run reads 0.05 %.

18. Stock flow on one thread under the sign-off
-----------------------------------------------

The sign-off queues its runs in the order of the locked rows, so the flow,
whose rows come last, started after the transistor benches and ran alone at
the end on two threads. ``bash .ci/run`` then took 31.5 minutes on 8 cores.
Taking every core through nproc gave one thread, because the sign-off sets
OMP_NUM_THREADS=1, which nproc obeys. flow/config.mk now takes the count from
getconf, and the Makefile runs the three sign-offs side by side. The next
``bash .ci/run`` on a clean clone (commit a2ea7a2) took 24.4 minutes.

Items 19 to 26 were met while the output buffer was redesigned for supply
rejection and noise. Their figures come from ``signoff sim
signoff/column.toml BENCH --corner CORNER`` on working copies of the tree
with the column core as schematic and the pixel extracted, or from ngspice
decks of the amplifier alone, as each item says.

19. Indirect compensation into a split input pair
-------------------------------------------------

The first candidate kept the PMOS second stage and returned Cc to the middle
node of a split-length input device, whose impedance is referred to ground.
The output no longer followed VDD (2.7 % of the ripple at worst), but the
inner loop through Cc, the upper half of the input device and the second
stage rang near 9 MHz, and the output noise held a flat floor of 60
nV/sqrt(Hz) out to 8 MHz, 330 to 440 uV in all (decks of the amplifier alone
at tt). The middle node carries Cc in series with the load to ground, so its
pole falls to a few MHz with the input device's own gm. The buffer is now a
folded cascode with an NMOS second stage and Miller compensation, both ends
of Cc on ground-referred nodes.

20. Current sink of the output on the nbias line
------------------------------------------------

An NMOS current sink on nbias loaded the first candidate's output. The
nbias diode's noise reached the output through the sink's gm, and the
output noise rose from 126 to 415 uV with the reference diode and its
feeding device as the largest terms. The output stage's current source now
sits on a filtered gate line (item 25).

21. Small folding sources and mirror set the flicker noise
----------------------------------------------------------

Folding sources of 1 x 1 um on the column's gate line and a 1 x 8 um NMOS
mirror gave 175 uV at Cc of 4 pF, with flicker of the folding sources at 59
uV each and of the mirror at 38 uV. The folding sources now have their own
diode and are 5 x 8 um, and the mirror is 2 x 8 um with 250 kOhm in each
source, which cuts its channel noise to about a third (72.4 uV for the buffer
term at Cc of 5.4 pF, ``noise`` at tt).

22. Output still moving when the hold opens
-------------------------------------------

With the read window at 6.0 us and the pulse at 2.4 us, the buffer was still
slewing when the hold opened at 4.0 us, 52 to 56 mV above its final value.
While it settled, the tail of the input pair fell by about half that error
and drew charge from H through the input device's gate capacitance, which
moved H by up to 5 mV. The settling figure missed by up to 7.9 mV at tt in a
fast row. Three changes cut it to 0.65 mV at worst over the five corners:
the input devices are 6 x 1 um instead of 10 x 2.5 um (a third of the gate
capacitance), the folding sources carry 1.79 uA against the tail's 1.43 uA,
so that no cascode cuts off while slewing (item 23), and the pulse rises at
clock 11 (2.2 us) instead of 12, which gives the buffer 1.8 us before the
hold opens while the interval between the samples stays 2.0 us.

23. Folding node collapsed while slewing
----------------------------------------

With the folding sources and the tail at the same current, a large step
drew the whole tail from one side, that side's cascode cut off and its
folding node fell to the tail's level. The slew then went at 0.21 V/us
instead of 0.29 V/us, and the first row after run read 3.9 mV from a settled
row at ss_cold. The folding sources now carry a quarter more than the tail.

24. Output overshoot after the rise at the row's end
----------------------------------------------------

With 7.5 pF of output capacitor and 1.5 uA of pull-up, the output's rise from
the 6 fF level back to VC at the row's end was limited by the pull-up. The
first stage pulled the second stage's gate to 0.27 V meanwhile, and on its
return the output overshot by 93 mV and had not settled when the next row's
clamp opened. The first row after run then read 0.67 mV from a settled row
at ss_cold in a slow row. The output capacitor is now 6 pF, so the rise is
limited by the first stage (0.26 V/us into Cc) and not by the pull-up.
Closing the hold at 19.2 us, 0.8 us earlier, was tried and made fast rows
worse (1.1 mV at tt), so the hold still closes at the row's end.

25. Pull-up on the buffer's own bias
------------------------------------

The output stage's pull-up first sat on the buffer's own diode, the one that
biases the folding sources. That diode's noise and its current sink's
reached the output four times over through the mirror ratio, and the buffer
term rose from 72.4 to 81.7 uV. The pull-up is now three more 1 x 1 um
fingers of the column's source mirror in colbias, on the gate line that its
3 MOhm and 4 pF filter, and only its drain, the buffer's output, is routed
down to the buffer.

26. Fold bias too deep in strong inversion
------------------------------------------

A fold bias diode of 0.5 x 16 um, meant to lower the noise of everything on
it, left 1.22 V of VSG at ss_cold. An output stage on that line went into
triode at an output of 1.32 V with 1.62 V of supply, and the buffer's
systematic error over its input range rose to 2.3 mV. The diode is 1 x 8 um,
and the output stage's pull-up is on the column's gate line (item 25).

27. Slow settling at ff_hot with Cc of 5.4 pF
---------------------------------------------

With Cc of three 30 x 30 um units and 45 kOhm in series, the buffer's unity
gain fell to 0.3 MHz at ff_hot, where the MIMs are high, and the output was
still 1.3 mV from its final value when the read window opened (``settle`` at
ff_hot, fast row, 1.38 mV, core as schematic). On the drawn core the first
row after run read 0.76 mV from a settled row at tt. Cc is now three 25 x 25
um units (3.75 pF) with 55 kOhm in series, which keeps the phase margin at
65 deg or more at every corner (``stability``, core as schematic) and the
settling figure at 0.63 mV at worst over the five corners on the drawn core
(``signoff sim signoff/core.toml settle``). The noise goal's margin paid for
it (R29 of doc/design_review.rst).

Items 28 to 34 were met while the new buffer, the pull-up and the array
corner were drawn. Their figures come from ``signoff run`` with ``--only
drc,lvs`` on signoff/core.toml and signoff/corner.toml, and from ``signoff
extract``.

28. Buffer's nbias and input stubs left open
--------------------------------------------

LVS found nbias and h open between the buffer and cds. The new seam stubs
had no via down to their gate tracks, which are now joined.

29. Via spacing on the mirror's gate connection
-----------------------------------------------

The via of the m connection sat 0.3 um from a cascode's drain via, a
metal2 spacing fault. The connection now runs on that drain's own line.

30. No substrate tap near the mirror's outer fingers
----------------------------------------------------

Magic's latch-up rule (a substrate tap within 15 um) failed at the left
mirror fingers. A tap was added beside them.

31. Metal3 under its minimum area at the nz via stack
-----------------------------------------------------

The metal3 pad between via2 and via3 of the Cc connection was below the
minimum area, and is now 0.6 x 0.6 um.

32. Resistor lengths after extraction
-------------------------------------

A snake drawn for 45 um came out at 44.79 um, and the extracted length is
not monotonic in the leg length on the 5 nm grid (legs of 28.115, 28.12 and
28.125 um gave 250.62, 249.96 and 250.71 um). The legs of xrz, xr8a and xr8b
are trimmed by extraction to 54.99 and 250.03 um.

33. Array corner's vss in four pieces
-------------------------------------

LVS of the corner first reported a device that reached the rest of its net
only through the substrate. The pixels' vss line meets nothing at the core's
top edge, and the cores' vss channels stop short of the seam, so only the
substrate joined the four pieces. Each piece is labelled vss and declared
joined by the level above, and the chip's grid must strap them (R31 of
doc/design_review.rst).

34. A layout procedure named port
---------------------------------

layout/corner.tcl first defined its own procedure named port, which hid
Magic's port command inside the namespace and stopped the run with a wrong
argument count. It is named repeat_label.

35. Buffer's systematic offset at the crossings
-----------------------------------------------

``make crossings`` on a clean clone of commit fbb58a0 gave a buffer range
error of 1.29 mV at ff 85 C 1.62 V against the record's own 1 mV, where the
first buffer gave 0.52 mV. The error moves only 0.04 mV from 0.72 to 1.32
V, so it is the folded cascode's systematic offset of about -1.2 mV: the
mirror's diode side sits near 0.95 V and its output side, the second stage's
gate, near 0.4 V, and the degenerated mirror does not hide all of that
difference. The offset is the same in every row, the sign-off's offset row
judges its spread (4.19 mV sigma against 5), and the record's row stands
missed. A cascoded or level-matched mirror would remove it.

36. Supply-step error with a longer step
----------------------------------------

With a largest step of 40 ns in place of the 5 ns print step,
``signoff sim signoff/column.toml supply_step --corner tt``, with the pixel
and the core extracted, moved the error
from 1.0335 to 1.0141 mV in a fast row and from 1.4886 to 1.4691 mV in a
slow one, and 20 ns and 10 ns moved it by 0.015 and 0.022 mV. The error is
the difference of two runs whose time points differ, so the solver's own
scatter at a relative tolerance of 1e-4 shows in it. The bench keeps the
5 ns step, with which its figures are those of the run before.

37. Ripple shift with a longer step
-----------------------------------

With the quiet run at a largest step of 40 ns and each sine at fifty steps a
period, ``signoff sim signoff/column.toml ripple --corner tt``, with the
pixel and the core extracted, moved the shift
at 125 kHz in a slow row from 0.888 to 0.868 mV and at 420 kHz from 0.591 to
0.612 mV. The shift is the difference of the mean read value of two runs,
like the supply-step error, so the ripple bench keeps the 5 ns step.

38. Phase margin of an uncompensated buffer read as 319 degrees
---------------------------------------------------------------

With Cc on the fold bias line, the stability bench, run by ``signoff sim``
from a scratch configuration with the cells of signoff/column.toml on a copy
of the project with the cc_to_fold_bias patch applied, printed a phase
margin of 319.3 deg at tt and 331.5 deg at ff_hot,
which met the 60 deg row. The continuous phase of the loop gain had climbed
past zero before the unity-gain frequency, and the margin was taken as
180 deg plus that phase. The bench now takes the phase into (-360, 0] first,
which leaves the design's figures unchanged (73.97 deg at tt from
``signoff sim signoff/column.toml stability --corner tt``), and the
fault's phase at tt then gives -40.7 deg.

39. Settling errors with a sine clock and longer steps
------------------------------------------------------

The settle bench first took its clock from a raised cosine with a largest
step of 40 ns. On a clean clone of commit 378fa27, ``bash .ci/run`` (pixel and
core extracted) moved the column's settling error in a fast row from 0.2249 to 0.1884 mV at ss_cold and
from 0.1809 to 0.2089 mV at ff_hot_caplow against the run before, because a
clock edge reaches the sequencer at the first time point past the sine's
crossing and so moves each phase by up to a step. With the pulse clock back,
stopped only through the idle before run, ``signoff sim signoff/column.toml
settle`` at those two corners moved the fast row's error by 0.020 mV at a
largest step of 40 ns, by 0.013 mV at 20 ns and by at most 0.003 mV at
10 ns. Each error compares the read values of two rows, whose time points
differ. The bench keeps the pulse clock and a largest step of 10 ns.

40. PMOS filter bypass near threshold
-------------------------------------

The first bypass switch was a PMOS from iref to pg with its gate taken low.
A scratch deck with the schematic column core at tt, run through
``signoff sim`` with the cells of signoff/column.toml, woke the core after
400 us of standby with an 8 us bypass and left pg 12.6 mV above its settled
0.7554 V when the bypass opened, and still 4.9 mV above it 20 us into the
wake. The switch's source sits at pg, about 0.76 V, which leaves it near
threshold with its gate at ground, so the diode charged CF through several
MOhm. An NMOS with its gate at VDD has about 1 V of drive at that level, and
the same deck then gave pg within 0.01 mV of its settled value when the
bypass opened, at every corner.

41. Supply rejection read with no bias reference
------------------------------------------------

bench/references.inc first lost its top-level IREF source when the source
became the subcircuit irefsource, which follows standby. The psrr deck
includes that file and has no source of its own, so its core ran unbiased,
and ``signoff sim signoff/column.toml psrr --corner tt``, with the pixel and
the core extracted, still printed every band, at 0.39 mV against 0.31 mV in
the run before. Every deck that includes
the file now instantiates irefsource, and the same run gave 0.316 mV.

42. Standard-threshold input pair
---------------------------------

A standard-threshold pair (nfet_01v8) matches better than the lvt device
for the same area, but it raised the buffer's noise from 83 to 108 uV in
``signoff sim signoff/column.toml noise --corner tt --schematic`` through
its flicker noise. The lvt pair is kept and made wider.

43. Standard-threshold fold sources
-----------------------------------

pfet_01v8 fold sources cost 2 uV of noise and 1.5 deg of phase margin, and
left 0.3 mV of systematic offset at tt and 1.17 mV at ss_cold in
``signoff sim signoff/column.toml buffer_range``, with the pixel and the core
extracted. The lvt fold sources are kept.

44. Input pair at twice its area
--------------------------------

With the pair at w=12, the first row after run in a fast row at ff_hot
moved by 0.61 mV, against 0.34 mV before, in ``signoff sim
signoff/column.toml settle --corner ff_hot --schematic``. The buffer is still
12 to 19 mV from its final value when the hold opens, so the charge that the
pair kicks back onto H grows with its gate area. The pair is w=9.

45. Nulling resistor above 60 kOhm
----------------------------------

At 65 to 70 kOhm the stability row reached 72 to 74 deg, but the output then
drifted by 0.16 mV through the read window at ff_hot, against 0.04 mV, and the
buffer's noise rose by 1.4 to 2.4 uV, in the stability, settle and noise
benches of ``signoff sim signoff/column.toml`` with the pixel and the core
extracted. Rz is 60 kOhm.

46. Mirror diode moved down
---------------------------

Lowering the mirror's diode node to the second stage's gate needed a much
smaller degeneration resistor, and the noise then rose past the 140 uV goal.
A matched lvt diode in series on each side of the mirror (xm7a, xm7b) shifts
both drains instead.

47. Short level shifters
------------------------

At l=0.15 and w of 2 um or less the lvt shifters' threshold rose with the
short and narrow channel, and they could not drop the 0.5 V that the mirror
needs. They are drawn at 2 x 3 um with l=0.5.

48. First redraw of the taller buffer
-------------------------------------

Re-centring the Cc array in the 4 um taller cell left the metal4 tab of its
top plate in the gap between two units, which opened nz in LVS and broke the
metal4 spacing. The array keeps its old height. The level shifters were then
more than 15 um from a p-tap (LU.2), and a tap is placed beside them.

49. Input level of the stability bench
--------------------------------------

The stability bench first chose its input level with ``if $level eq low`` in
the control block, which ngspice does not evaluate as a string test, so every
run failed. The level is now chosen by a numeric index.

50. Mismatch samples rerun by hand
----------------------------------

The offset row's sample decks, rerun by hand with ngspice and without the
sign-off's start-up file, which sets ``ngbehavior=hsa``, drew other mismatch
values and gave 3.55 mV against 4.19 mV from 30 samples of the extracted
column. Offset figures are
taken from ``signoff sim`` only.

51. Output far below VC after an open bolometer
-----------------------------------------------

``make out_of_range`` on commit 9ca91d0, with the pixel and the core
extracted, read the row after an open bolometer 1.657 mV off a normal row at
ss_cold in a fast row, against the record's own 1 mV. A probe of the same
deck on the schematic core showed the output still 57 mV short of the normal
column when the next row's hold opens, after rising from 0.51 V at
0.15 V/us, and H then drifting by 1.28 mV through the read window. The miss
is listed in signoff/pending with two proposed fixes (design_review.rst,
R46).

52. First standby fault caught by a thin margin
-----------------------------------------------

The first planted standby fault returned the standby pull-up's source to
vss. An operating point at tt, from a deck that was not kept, put the
standby current at 0.64 uA against the row's 0.5 uA, because a PMOS pulls
the gate line down only to about a threshold above ground. It was replaced,
before it was listed in any configuration, by the bypass switch returned to
vss, which the standby current row caught at 247 uA (run C of README.md).

53. Corner swing with one reference for two columns
---------------------------------------------------

bench/corner_swing.spice fed the shared iref line of the corner's two cores
from a single 1 uA source, although its comment says one reference for
each column, so each core ran at about half its bias. Reading the deck found
it. With one irefsource for each column, ``signoff sim signoff/corner.toml
swing`` on commit ff50804, corner extracted, moved the worst swing from
313.2 mV (run C of README.md) to 317.8 mV at ff_hot in a slow row.

54. A joint of the corner's vss left open passed LVS
----------------------------------------------------

The array corner carried a vss label on each of its four pieces of vss, the
two cores' channels and the two pixel columns' lines. While the corner was
redrawn for commit fd726cc, a copy whose core stopped its vss stub 0.2 um
short of the top edge still passed LVS of the two columns (cell colpair,
the old corner) with those labels, because Magic joins every piece that
taps the substrate and the sign-off takes labelled pieces of a port as one.
vss is now labelled once in the two columns and once on the row drivers, so
every other piece must reach a label in metal. The same copy then failed
LVS of both colpair and corner, with the pixels' select switches reaching
vss only through the substrate.

55. Row line edges timed from the wrong crossing
------------------------------------------------

bench/rowlines.spice searched each line from the start of the run, and an
idle line kicked across the same level by another line's edge gave
negative edge times, vb's rise at -18,797 ns at tt on the schematic
(``signoff sim signoff/column.toml rowlines --schematic`` with the bench of
commit 4716cda). Each search now starts at its own input edge.

56. Fast rows unsettled at the slow process's hot end
-----------------------------------------------------

At ss, 85 C with resistors and capacitors high, at 1.62 V and with exactly
1 uA drawn from iref, a 6 fF row after a 16 fF row read 1.74 mV off the same
rows with every interval doubled (``signoff sim signoff/hot.toml
settle_step`` on commit 6a7e518, pixel, row driver and core extracted). The
locked corners pair the slow process with -20 C only. The output falls
0.44 V after the pulse, and the buffer slews at 0.21 V/us there: its tail
current falls to 0.98 uA, against 1.18 uA at tt, and Cc is at its high
value. It was still 68 mV above H when the hold opened 1.8 us after the
pulse, and its input pair, rebalancing on the floating hold capacitor,
moved H.

The tries below ran on the schematic (1.60 mV as it stood), from copies of
the deck that ``signoff sim signoff/hot.toml settle_step --schematic --at
fast=1`` wrote on commit 6a7e518, with the netlist or the sequencer edited
by hand. The copies were not kept. Currents are operating points of the
core alone at tt, with resistors and capacitors low.

- Tail and fold sources half as large again: 0.37 mV, but 1.19 uA more
  supply current, past the 1.08 uA left under the current goal of 20 uA.
- Cc of two units, 2.5 pF: 0.25 mV, but the noise at tt rose from 147.2 to
  152.7 uV on the schematic (``signoff sim signoff/column.toml noise
  --corner tt --at fast=1 --schematic``, on a copy without the third
  unit), which puts the extracted 136.4 uV past the noise goal of 140 uV.
- The buffer's bias mirror drawn from a unit of the reference diode, so
  that its tail stays at 1.5 uA at every corner: 0.33 mV, but 1.09 uA more
  at tt.
- The hold opened later, at 4.4, 4.6 and 4.8 us: 0.74, 0.50 and 0.34 mV.

The hold now opens at 4.8 us, 2.6 us after the pulse, and the read window
still opens at 6.0 us. The samples are then 2.8 us apart, so the noise
bench's CDS transfer, the ripple bench's phase and the phase tables of the
benches and the logic bench moved with it, and the ripple sweep gained the
sine at 180 kHz, whose extremes now fall on the samples of a fast row. With
the hold moved alone, on the extracted pixel, row driver and core, the row
read 0.517 mV at 1.62 V (run O of README.md) and, in single runs of
``signoff sim signoff/hot.toml settle_step --at fast=1`` with vdd set to
1.8 and 1.98 V on the same commit, 0.636 and 0.884 mV. The output was still
0.8 mV off H when the read window opened, 1.2 us after the hold, and
settled with a time constant near 0.4 us.

The buffer's bias source, a narrow 0.42/1.2 um PMOS into the nbias diode,
was therefore also redrawn as a 1/1 um finger like those of the reference
diode, into an nbias diode 1.5 um wide. Operating points of the core alone
on the schematic put its tail at 1.17 uA at ss, 85 C with resistors and
capacitors high (0.98 uA before), 1.22 uA at tt and 1.15 uA at ss_cold,
both with them low (1.18 and 1.27 uA before), and 1.28 uA at ff_hot
(1.20 uA before), and its supply current 0.31 uA higher at tt. On the
schematic, with the hold at 4.8 us, the row then read 0.16 mV at 1.62 V
and 0.08 mV at 1.98 V. signoff/hot.toml now runs the row at both ends of
the supply range, and on the extracted pixel, row driver and core it reads
0.138 mV at 1.62 V and 0.443 mV at 1.98 V in fast rows, and 0.020 mV in
slow rows (run P of README.md, commit 07aa53e). With the benches' own
source, 1 uA and 10 MOhm beside it, the same row reads 0.127 and 0.229 mV
in fast rows and 0.014 and 0.027 mV in slow rows (``signoff sim
signoff/hot.toml settle_step --at irefexact=0`` on a clean clone of
07aa53e).

57. Gate line late after a wake at the slow process's hot end
-------------------------------------------------------------

At ss, 85 C with resistors and capacitors high, at 1.98 V and with exactly
1 uA drawn from iref, the first row after a wake missed the settling limit
of 1 mV. With the pixel, row driver and core extracted (``signoff sim
signoff/hot.toml settle`` and ``wake`` with ``--at vdd=1.98 --at fast=1,0``
on commit 3c7a376), the settle bench's first row after run read 2.70 mV off
its settled fourth row in fast rows and 4.60 mV in slow rows, and the first
row after a 28.5 ms standby read 1.72 and 4.15 mV off the last row before
it. The schematic read 1.39, 2.77, 0.88 and 2.34 mV. The locked corners pair
the slow process with -20 C only, and core.toml's settle_standby row runs
at those corners alone.

At wake the gate line pg is pulled from VDD to the reference diode around
its 3 MOhm filter by the bypass switch, which was an NMOS of 0.42/0.15 um
with its gate at VDD and its source on the diode, one VSG below VDD. Hot,
the diode's VSG is small and the source sits high, so with body effect the
NMOS was near threshold at 1.98 V. The wake bench with pg probed, on a copy
of its deck, put pg 38.8 mV above its settled level when bypass fell 8 us
into the wake in slow rows (36.7 mV in fast rows, extracted core), and it
then crept down through the filter across the first rows. The first bypass
was a PMOS, which is near threshold at low VDD (item 40), so neither device
alone serves the whole supply range.

The bypass is now a CMOS switch: a PMOS half of 1/0.15 um beside the NMOS,
its gate driven by an inverter of bypass in the bias cell. On the
schematic, from hand-edited copies of the deck that ``signoff sim
signoff/hot.toml --schematic`` wrote (not kept), the four errors fell to
0.39, 0.40, 0.40 and 0.10 mV, and pg stood 0.05 mV above its level at
bypass fall, where it stood 21.9 mV above. Extracted, on commit 660be12, pg
stood 0.24 mV above in slow rows and 0.27 mV in fast rows.

The inverter's PMOS was first drawn at 0.84/0.15 um. It is off through
standby, and it leaked 37 nA at ff_hot: the column's standby current read
0.275 uA there against 0.238 uA before (``signoff sim signoff/column.toml
power --corner ff_hot`` on a clean clone of commit 660be12, extracted,
and the same on the schematic). Drawn 0.42/1 um it reads 0.238 uA again
on the schematic and extracted (commit 4d02b1b). signoff/hot.toml now
holds both rows, settle_run and settle_standby, at 1.98 V in both modes,
with exactly 1 uA drawn from iref; their figures after the repair are in
README.md, section 3.

58. Hold switch's charge unsettled in fast rows at the fast hot corner
----------------------------------------------------------------------

At ff_hot_caplow in fast rows, with exactly 1 uA drawn from iref, a 16 fF
row after a 6 fF row read 1.321 mV off the same rows with every interval
doubled (``signoff sim signoff/fast_hot.toml settle_step`` on commit
0910ac6, pixel, row driver and core extracted), and 1.218 mV on the
schematic. At 85 C and 1.62 V with resistors and capacitors low it read
1.561 mV at ff and 1.387 mV at ss (the same bench at the two crossings'
corners that signoff/fast_hot.toml now holds, on a worktree of 0910ac6).
No bench had put a 16 fF row after a 6 fF row at these corners. The settle
bench reads every row at 6 fF, and the settle_step row of signoff/hot.toml
reads the 6 fF row after the 16 fF row at ss, 85 C alone.

An extracted copy of that deck with H probed (not kept) showed H stepping
up by 16.6 mV as the hold opened, with H at 1.25 V. The hold T-switch's
half next to H was a full-size transmission gate, whose 4/0.35 um PMOS has
nine times the gate area of its NMOS and is the one well on at that level,
so its channel charge lands on CH as it turns off. The output followed the
step with an overshoot that was still 1.33 mV high when the read window
opened 1.2 us later. The window opened 2.0 us after the hold until the hold
moved to 4.8 us (item 56).

That half is now a minimum transmission gate, 0.42/0.15 um NMOS and
0.42/0.35 um PMOS, like the guards. The half next to X stays full size,
because its charge lands on X and on the middle node, which the guard then
drives from the output. In the same probed copy, H now steps by 2.55 mV,
and the output reads 0.43 mV off the doubled row when the window opens,
0.32 mV of which H held before the hold opened.
The row reads 0.437 mV extracted and 0.428 mV on the schematic, and the
6 fF row after the 16 fF row at the same corner 0.181 mV, against 0.473 mV
before. A later read window, to keep 2.0 us after the hold, would have
needed the window's end moved to 19.8 us to keep it 13 us long, and was
not run. signoff/fast_hot.toml holds the row, and make crossings records
it at 1.62 V: 0.457 mV at ff and 0.477 mV at ss (doc/crossings.rst).

The smaller step also uncovered a slow tail. At ff_hot in a fast 6 fF row
the output still falls 0.24 mV through the read window with a quiet supply
(quiet_pp_mv of the ripple bench, run Y of README.md, extracted), where
the hold's step of 4 mV had pushed it back up before (0.06 mV, ``signoff
sim signoff/column.toml ripple --corner ff_hot --at fast=1`` on a worktree
of 0910ac6, extracted). The ripple bench counts it in the output's swing,
so ripple_mid and ripple_high read 0.635 and 0.729 mV pp there, against
0.485 and 0.555 mV pp in run U, within the goal of 2 mV pp. Against run U
the noise rose from 136.72 to 137.44 uV, under the goal of 140 uV, and the
offset sigma from 2.91 to 3.07 mV.
