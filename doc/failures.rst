.. ===========================================================================
.. failures.rst  Design failures met, with cause and fix
.. ===========================================================================

Design Failures
===============

Each failure met while the column was designed is listed once, with its cause
and its fix. The figures come from ``signoff sim`` runs of the schematic on the
benches named.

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
the level table, so at ff_hot with the reference capacitor high the gate falls
to about -0.2 V at 6 fF. A 0.42/0.5 um nfet_g5v0d10v5 leaks 1.2 nA there at
85 C, and the settle bench read 13 to 16 mV at ff_hot. The reset switch is now
0.42/4 um (8 times less leakage), and the reset line falls slowly through a
weak pull-down, so that most of the longer channel's charge returns to VR. The
release step at ff_hot fell from 100 mV to 61 mV. The settle row at ff_hot is
still open (item 5 and the pending list).

5. Output buffer slewing at ff_hot
----------------------------------

At ff_hot the first buffer cut slewed at about 0.2 V/us, so the output was
still 0.2 V from the hold node when hold opened at 4.0 us. The open hold
T-switch then shared the output's charge onto the hold node. The buffer's own
failures and fixes are listed under its section below.
