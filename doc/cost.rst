.. ===========================================================================
.. cost.rst  CPU cost of the sign-off and its simulator settings
.. ===========================================================================

Cost of the Sign-Off
====================

The sign-off must finish on a two-core machine within the two hours that CI
allows, so ``make test`` is budgeted at 90 CPU minutes: at most 15 minutes
of wall time on 8 cores and 60 minutes pinned to two
(``taskset -c 0,1 bash .ci/run``).

1. Measurement
--------------

Every deck ends by calling bench/cputime.tcl, which prints the user and
system seconds of its ngspice run, children included, as the line
``CPU time of this run: N s``. Each command bench (flow, logic, model and
noise) prints the same line for itself and every program that it ran.
bench/cost.tcl reads that line from every run folder that a sign-off leaves
under build/signoff/, a planted fault's runs included, and prints the runs
and CPU seconds of each bench, largest first. A run folder without the line,
with two of them or with a value that is not a number stops the table.
DRC, LVS, extraction, the layout scripts and the tool's own work are not in
the table, and .ci/run prints the CPU seconds of the whole ``make test``
beside it, from ``/usr/bin/time``.

CPU seconds grow with the load on a machine whose cores share their caches,
so a table is compared only with another run on the same number of cores.

2. Settings
-----------

The largest internal step of a transient defaults to the print step (5 ns),
so a quiet read window or the idle before run was stepped as finely as a
phase edge. Each transient bench now sets its largest step from what its
figure needs, as listed below. The edges of the phases and pulses are
breakpoints, where ngspice cuts the step whatever the largest step is.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 54

   * - Bench
     - Largest step
     - Clock
     - Reason
   * - frame
     - 40 ns
     - sine
     - A pulse clock put a breakpoint every 100 ns into the whole transient.
       Each clock edge now moves by up to one step, which moved the swing
       by at most 0.2 mV against a margin of over 70 mV (run A).
   * - settle
     - 10 ns
     - pulse, stopped through the idle before run
     - Each error compares two rows' read values, and a sine clock or a
       longer step moved them by up to 0.037 mV (doc/failures.rst, item 39).
   * - swing, corner swing, offset, current
     - 40 ns
     - none (pulse phases)
     - Each figure is a level read at the end of a row.
   * - supply_step, ripple
     - 5 ns
     - none (pulse phases)
     - Each figure compares two runs, and longer steps moved it by up to
       0.022 mV (doc/failures.rst, items 36 and 37).
   * - model
     - 40 ns for its transistor column, 5 ns for its block runs
     - none
     - The transistor column is the swing bench's testbench.

Two other changes cut the cost without a new setting. The ripple bench runs
every band of its sweep in one run against one quiet run, where each band
had its own run with its own quiet run, and its rows keep their names and
limits. The cc_to_fold_bias fault, which reran the costliest row
(ripple_high) at every corner, is caught by the psrr_high row, an .ac run of
the column core in its read window that takes about a second a corner.

3. Runs
-------

The runs below were made with ``bash .ci/run`` on clean clones with an empty
HOME and the shared folder beside them, and timed from outside by
``/usr/bin/time``. Run 0 is commit baddb96, the design with every run
printing its CPU time and the earlier settings. Runs A and B are commit
8ede6be, with the settings of section 2.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Cores
     - Wall time
     - CPU time
     - Verdict
   * - 0
     - baddb96
     - 8
     - 16.7 min (1004 s)
     - 113.9 min (6832 s)
     - SIGNOFF PASS on all four configurations, every fault caught
   * - A
     - 8ede6be
     - 8
     - 10.1 min (605 s)
     - 72.5 min (4352 s)
     - SIGNOFF PASS on all four configurations, every fault caught
   * - B
     - 8ede6be
     - 2 (``taskset -c 0,1``)
     - 29.1 min (1744 s)
     - 56.8 min (3407 s)
     - SIGNOFF PASS on all four configurations, every fault caught

Run 0's load average read 12 to 18 on 8 cores whenever it was looked at,
and part of the fall in CPU time from run 0 to run A is the lighter load of
the shorter run. The flow shows it, since nothing of it changed and its
CPU time fell from 889 to 717 s.

The cost of each bench in run 0, printed by ``tclsh bench/cost.tcl
build/signoff`` from its run folders, is listed below.

============= ======================================== ==== ========
Configuration Bench                                    Runs    CPU s
============= ======================================== ==== ========
core          settle                                     10   1342.7
column        settle                                     10   1146.7
column        ripple                                     30    946.2
column        flow                                        1    889.2
column        model                                       5    822.9
column        frame                                      10    482.6
corner        swing                                      10    279.6
column        fault cc_to_fold_bias (ripple)             10    230.2
column        swing                                      10    134.0
column        offset                                     30     88.6
column        fault follower_regular_vt (swing)          10     86.8
column        fault hold_to_vdd (supply_step)            10     83.2
column        supply_step                                10     81.3
column        fault late_clamp (logic)                    1     42.6
pixel         swing                                      10     40.0
column        logic                                       1     34.1
column        noise                                       2     10.9
column        current                                     1      7.6
column        stability                                  10      2.6
============= ======================================== ==== ========
Total                                                   181   6751.8
============= ======================================== ==== ========

The same table of run A is listed below.

============= ======================================== ==== ========
Configuration Bench                                    Runs    CPU s
============= ======================================== ==== ========
column        settle                                     10    811.6
core          settle                                     10    809.5
column        ripple                                     10    718.9
column        flow                                        1    716.5
column        model                                       5    652.2
column        frame                                      10    127.2
column        supply_step                                10     87.0
column        fault hold_to_vdd (supply_step)            10     74.7
corner        swing                                      10     66.8
column        logic                                       1     45.9
column        fault late_clamp (logic)                    1     35.4
column        swing                                      10     32.1
column        offset                                     30     31.6
column        fault follower_regular_vt (swing)          10     22.7
column        noise                                       2     13.8
pixel         swing                                      10     11.9
column        fault cc_to_fold_bias (psrr)               10      8.0
column        psrr                                       10      7.7
column        current                                     1      3.4
column        stability                                  10      2.9
============= ======================================== ==== ========
Total                                                   171   4279.6
============= ======================================== ==== ========

The same table of run B, on two cores, is listed below. Its benches took
less CPU time than in run A, where the four configurations ran side by side
with as many jobs each as there are cores, and CPU seconds grow with the
load (section 1).

============= ======================================== ==== ========
Configuration Bench                                    Runs    CPU s
============= ======================================== ==== ========
column        ripple                                     10    623.7
core          settle                                     10    614.1
column        settle                                     10    599.6
column        model                                       5    511.0
column        flow                                        1    488.9
column        frame                                      10     97.7
column        supply_step                                10     90.2
column        fault hold_to_vdd (supply_step)            10     79.2
corner        swing                                      10     49.3
column        fault late_clamp (logic)                    1     35.1
column        logic                                       1     33.2
column        offset                                     30     31.9
column        fault follower_regular_vt (swing)          10     24.7
column        swing                                      10     24.4
pixel         swing                                      10     10.2
column        noise                                       2     10.2
column        fault cc_to_fold_bias (psrr)               10      7.4
column        psrr                                       10      7.4
column        stability                                  10      2.5
column        current                                     1      2.1
============= ======================================== ==== ========
Total                                                   171   3342.8
============= ======================================== ==== ========

4. Figures Under Both Settings
------------------------------

Every row of the four configurations at every corner and mode in run 0
(before) and run A (after) is listed below, each in its configuration's
own view: the pixel and the core extracted in column, the core extracted in
core, the corner extracted in corner and the pixel extracted in pixel, with
the model row the model against the extracted column, and the logic and
flow rows the RTL and the stock flow. The figures are as printed by ``tclsh
bench/figures.tcl`` with the two runs' build/signoff folders and the four
configurations. A figure may move by a tenth of its margin to its limit, and
a settling, ripple or supply-step figure by 0.02 mV. The ripple rows ran each
band apart in run 0, so each of their places there is the worst of its
bands. The psrr rows are new in run A. The table ends with ``0 of 184 figures moved by more than allowed``.

======== ==================== ============================ ========== ========== ========== ========== ======
Config   Row                  Where                            Before      After     Change    Allowed Verdict
======== ==================== ============================ ========== ========== ========== ========== ======
column   function_tt          tt fast=1                        355.43     355.45     0.0205      10.54 within
column   function_tt          tt fast=0                       357.186    357.199     0.0131      10.72 within
column   function             tt fast=1                        355.43     355.45     0.0205      10.54 within
column   function             tt fast=0                       357.186    357.199     0.0131      10.72 within
column   function             ss_cold fast=1                  373.023    372.924    -0.0989       12.3 within
column   function             ss_cold fast=0                   375.83    375.838     0.0076      12.58 within
column   function             ff_hot fast=1                   323.888    324.084     0.1956      7.389 within
column   function             ff_hot fast=0                   322.577    322.644     0.0671      7.258 within
column   function             ss_cold_caphigh fast=1          345.623    345.587    -0.0352      9.562 within
column   function             ss_cold_caphigh fast=0           346.55    346.551     0.0003      9.655 within
column   function             ff_hot_caplow fast=1            362.725    362.782     0.0566      11.27 within
column   function             ff_hot_caplow fast=0            362.871    362.833     -0.038      11.29 within
column   swing                tt fast=1                       356.105    356.092    -0.0125      10.61 within
column   swing                tt fast=0                       357.812    357.804    -0.0084      10.78 within
column   swing                ss_cold fast=1                  373.326    373.248    -0.0777      12.33 within
column   swing                ss_cold fast=0                   376.01    375.981     -0.029       12.6 within
column   swing                ff_hot fast=1                   322.784    322.973     0.1889      7.278 within
column   swing                ff_hot fast=0                   320.535    320.788     0.2528      7.054 within
column   swing                ss_cold_caphigh fast=1          345.424    345.405    -0.0182      9.542 within
column   swing                ss_cold_caphigh fast=0          346.922     346.91    -0.0124      9.692 within
column   swing                ff_hot_caplow fast=1            359.996    360.097     0.1011         11 within
column   swing                ff_hot_caplow fast=0            361.526    361.645     0.1189      11.15 within
column   settle               tt fast=1                        0.2717     0.2732     0.0015       0.02 within
column   settle               tt fast=0                        0.0899     0.0909      0.001       0.02 within
column   settle               ss_cold fast=1                   0.2249     0.2257     0.0008       0.02 within
column   settle               ss_cold fast=0                   0.1231     0.1237     0.0006       0.02 within
column   settle               ff_hot fast=1                    0.5929     0.5959      0.003       0.02 within
column   settle               ff_hot fast=0                     0.171      0.169     -0.002       0.02 within
column   settle               ss_cold_caphigh fast=1           0.4365     0.4377     0.0012       0.02 within
column   settle               ss_cold_caphigh fast=0           0.2919     0.2918    -0.0001       0.02 within
column   settle               ff_hot_caplow fast=1             0.1809     0.1835     0.0026       0.02 within
column   settle               ff_hot_caplow fast=0             0.1403     0.1381    -0.0022       0.02 within
column   supply_step          tt fast=1                        1.4886     1.4886          0       0.02 within
column   supply_step          tt fast=0                        1.0335     1.0335          0       0.02 within
column   supply_step          ss_cold fast=1                   1.8115     1.8115          0       0.02 within
column   supply_step          ss_cold fast=0                   1.3439     1.3439          0       0.02 within
column   supply_step          ff_hot fast=1                    1.1681     1.1681          0       0.02 within
column   supply_step          ff_hot fast=0                    0.7342     0.7342          0       0.02 within
column   supply_step          ss_cold_caphigh fast=1           1.5983     1.5983          0       0.02 within
column   supply_step          ss_cold_caphigh fast=0           1.1392     1.1392          0       0.02 within
column   supply_step          ff_hot_caplow fast=1             1.3284     1.3284          0       0.02 within
column   supply_step          ff_hot_caplow fast=0             0.8749     0.8749          0       0.02 within
column   offset               tt, sigma of 30 samples         4.18927    4.18658   -0.00269    0.08107 within
column   noise                tt fast=1                        138.68     138.68          0      11.13 within
column   noise                tt fast=0                        134.92     134.92          0      11.51 within
column   noise_stretch        tt fast=1                        138.68     138.68          0      1.132 within
column   noise_stretch        tt fast=0                        134.92     134.92          0      1.508 within
column   current_fast         tt                              18.9287    18.9286     -9e-05      2.107 within
column   current_slow         tt                              11.7247    11.7247     -3e-05     0.8275 within
column   model                tt                                 0.06      0.058     -0.002      0.294 within
column   model                ss_cold                           0.203      0.195     -0.008     0.2797 within
column   model                ff_hot                            0.176      0.117     -0.059     0.2824 within
column   model                ss_cold_caphigh                   0.083      0.088      0.005     0.2917 within
column   model                ff_hot_caplow                     0.064      0.083      0.019     0.2936 within
column   stability            tt fast=1                       73.9737    73.9737          0      1.397 within
column   stability            tt fast=0                       73.9736    73.9736          0      1.397 within
column   stability            ss_cold fast=1                  66.2216    66.2216          0     0.6222 within
column   stability            ss_cold fast=0                  66.2215    66.2215          0     0.6222 within
column   stability            ff_hot fast=1                     79.74      79.74          0      1.974 within
column   stability            ff_hot fast=0                   79.7399    79.7399          0      1.974 within
column   stability            ss_cold_caphigh fast=1          81.8294    81.8294          0      2.183 within
column   stability            ss_cold_caphigh fast=0          81.8293    81.8293          0      2.183 within
column   stability            ff_hot_caplow fast=1             65.357     65.357          0     0.5357 within
column   stability            ff_hot_caplow fast=0            65.3569    65.3569          0     0.5357 within
column   logic_bench          tt                                    0          0          0          0 within
column   logic_reset          tt                                    0          0          0          0 within
column   flow_violations      tt                                    0          0          0          0 within
column   flow_setup           tt                                7.856      7.856          0     0.7856 within
column   flow_hold            tt                               0.1601     0.1601          0    0.01601 within
column   ripple_low           tt fast=1                      0.307694   0.307694   1.42e-09       0.02 within
column   ripple_low           tt fast=0                       0.31164    0.31164  -2.98e-09       0.02 within
column   ripple_low           ss_cold fast=1                  0.37401    0.37401   1.58e-09       0.02 within
column   ripple_low           ss_cold fast=0                 0.373605   0.373605  -3.13e-09       0.02 within
column   ripple_low           ff_hot fast=1                  0.161538   0.161538    1.5e-10       0.02 within
column   ripple_low           ff_hot fast=0                  0.164509   0.164509      5e-11       0.02 within
column   ripple_low           ss_cold_caphigh fast=1         0.311078   0.311078    3.3e-10       0.02 within
column   ripple_low           ss_cold_caphigh fast=0         0.315698   0.315698    3.7e-10       0.02 within
column   ripple_low           ff_hot_caplow fast=1           0.288461   0.288461   -5.7e-10       0.02 within
column   ripple_low           ff_hot_caplow fast=0           0.284503   0.284503   -9.3e-10       0.02 within
column   ripple_mid           tt fast=1                      0.343907   0.343907   -8.3e-10       0.02 within
column   ripple_mid           tt fast=0                      0.345268   0.345268    4.6e-10       0.02 within
column   ripple_mid           ss_cold fast=1                 0.364258   0.364258   2.55e-09       0.02 within
column   ripple_mid           ss_cold fast=0                 0.360296   0.360296  -1.05e-09       0.02 within
column   ripple_mid           ff_hot fast=1                  0.463547   0.463547    2.2e-10       0.02 within
column   ripple_mid           ff_hot fast=0                   0.44867    0.44867   1.15e-09       0.02 within
column   ripple_mid           ss_cold_caphigh fast=1         0.320684   0.320684   -5.9e-10       0.02 within
column   ripple_mid           ss_cold_caphigh fast=0         0.317004   0.317004   -1.8e-09       0.02 within
column   ripple_mid           ff_hot_caplow fast=1           0.417511   0.417511   3.26e-09       0.02 within
column   ripple_mid           ff_hot_caplow fast=0           0.409381   0.409381  -2.79e-09       0.02 within
column   ripple_high          tt fast=1                      0.473756   0.473756  -1.68e-09       0.02 within
column   ripple_high          tt fast=0                      0.480576   0.480576  -1.95e-09       0.02 within
column   ripple_high          ss_cold fast=1                 0.450585   0.450585  -1.33e-09       0.02 within
column   ripple_high          ss_cold fast=0                 0.451577   0.451577   1.08e-09       0.02 within
column   ripple_high          ff_hot fast=1                  0.590103   0.590103     -6e-10       0.02 within
column   ripple_high          ff_hot fast=0                   0.57837    0.57837  -1.35e-09       0.02 within
column   ripple_high          ss_cold_caphigh fast=1         0.509472   0.509472   -6.6e-10       0.02 within
column   ripple_high          ss_cold_caphigh fast=0         0.511943   0.511943   2.58e-09       0.02 within
column   ripple_high          ff_hot_caplow fast=1           0.486506   0.486506   -5.1e-10       0.02 within
column   ripple_high          ff_hot_caplow fast=0           0.465435   0.465435  -3.29e-09       0.02 within
column   ripple_shift         tt fast=1                       1.19835    1.19835  -1.52e-08       0.02 within
column   ripple_shift         tt fast=0                       0.88834    0.88834  -7.65e-09       0.02 within
column   ripple_shift         ss_cold fast=1                  1.34007    1.34007   1.01e-08       0.02 within
column   ripple_shift         ss_cold fast=0                  1.01308    1.01308     -8e-10       0.02 within
column   ripple_shift         ff_hot fast=1                   1.13436    1.13436    7.8e-09       0.02 within
column   ripple_shift         ff_hot fast=0                  0.831858   0.831858 -1.208e-08       0.02 within
column   ripple_shift         ss_cold_caphigh fast=1          1.22273    1.22273  -1.57e-08       0.02 within
column   ripple_shift         ss_cold_caphigh fast=0         0.895479   0.895479 -2.812e-08       0.02 within
column   ripple_shift         ff_hot_caplow fast=1            1.14121    1.14121    2.1e-09       0.02 within
column   ripple_shift         ff_hot_caplow fast=0           0.825423   0.825423    5.9e-10       0.02 within
column   psrr_low             tt fast=1                             -   0.313611          -          - new   
column   psrr_low             tt fast=0                             -    0.31219          -          - new   
column   psrr_low             ss_cold fast=1                        -   0.384946          -          - new   
column   psrr_low             ss_cold fast=0                        -   0.383452          -          - new   
column   psrr_low             ff_hot fast=1                         -   0.116932          -          - new   
column   psrr_low             ff_hot fast=0                         -   0.115352          -          - new   
column   psrr_low             ss_cold_caphigh fast=1                -   0.322333          -          - new   
column   psrr_low             ss_cold_caphigh fast=0                -   0.321012          -          - new   
column   psrr_low             ff_hot_caplow fast=1                  -    0.29995          -          - new   
column   psrr_low             ff_hot_caplow fast=0                  -   0.298408          -          - new   
column   psrr_mid             tt fast=1                             -   0.335491          -          - new   
column   psrr_mid             tt fast=0                             -   0.331869          -          - new   
column   psrr_mid             ss_cold fast=1                        -   0.359637          -          - new   
column   psrr_mid             ss_cold fast=0                        -   0.357193          -          - new   
column   psrr_mid             ff_hot fast=1                         -   0.401144          -          - new   
column   psrr_mid             ff_hot fast=0                         -   0.399041          -          - new   
column   psrr_mid             ss_cold_caphigh fast=1                -   0.314069          -          - new   
column   psrr_mid             ss_cold_caphigh fast=0                -   0.311828          -          - new   
column   psrr_mid             ff_hot_caplow fast=1                  -   0.405814          -          - new   
column   psrr_mid             ff_hot_caplow fast=0                  -   0.402835          -          - new   
column   psrr_high            tt fast=1                             -   0.474394          -          - new   
column   psrr_high            tt fast=0                             -   0.476326          -          - new   
column   psrr_high            ss_cold fast=1                        -   0.452277          -          - new   
column   psrr_high            ss_cold fast=0                        -   0.453248          -          - new   
column   psrr_high            ff_hot fast=1                         -    0.51424          -          - new   
column   psrr_high            ff_hot fast=0                         -   0.517164          -          - new   
column   psrr_high            ss_cold_caphigh fast=1                -   0.498025          -          - new   
column   psrr_high            ss_cold_caphigh fast=0                -   0.500457          -          - new   
column   psrr_high            ff_hot_caplow fast=1                  -    0.45925          -          - new   
column   psrr_high            ff_hot_caplow fast=0                  -   0.459681          -          - new   
column   noise_goal           tt fast=1                        138.68     138.68          0      0.132 within
column   noise_goal           tt fast=0                        134.92     134.92          0      0.508 within
column   current_fast_goal    tt                              18.9287    18.9286     -9e-05     0.1071 within
column   current_slow_goal    tt                              11.7247    11.7247     -3e-05     0.4275 within
core     settle               tt fast=1                        0.2921     0.2961      0.004       0.02 within
core     settle               tt fast=0                        0.0894     0.0861    -0.0033       0.02 within
core     settle               ss_cold fast=1                    0.226     0.2222    -0.0038       0.02 within
core     settle               ss_cold fast=0                   0.1185     0.1201     0.0016       0.02 within
core     settle               ff_hot fast=1                    0.6255     0.6319     0.0064       0.02 within
core     settle               ff_hot fast=0                    0.4224     0.4123    -0.0101       0.02 within
core     settle               ss_cold_caphigh fast=1            0.484     0.4851     0.0011       0.02 within
core     settle               ss_cold_caphigh fast=0           0.3438     0.3452     0.0014       0.02 within
core     settle               ff_hot_caplow fast=1             0.1745     0.1797     0.0052       0.02 within
core     settle               ff_hot_caplow fast=0             0.1404     0.1381    -0.0023       0.02 within
corner   pitch                the bounding box of corner          100        100          0          0 within
corner   swing0               tt fast=1                       355.888    355.907      0.019      10.59 within
corner   swing0               tt fast=0                       357.619    357.633     0.0139      10.76 within
corner   swing0               ss_cold fast=1                  373.372    373.415     0.0436      12.34 within
corner   swing0               ss_cold fast=0                  376.063    376.074     0.0109      12.61 within
corner   swing0               ff_hot fast=1                   320.983    321.005      0.022      7.098 within
corner   swing0               ff_hot fast=0                   318.258    318.311     0.0527      6.826 within
corner   swing0               ss_cold_caphigh fast=1          345.439    345.394    -0.0449      9.544 within
corner   swing0               ss_cold_caphigh fast=0          346.888    346.922     0.0338      9.689 within
corner   swing0               ff_hot_caplow fast=1            358.916     358.94     0.0241      10.89 within
corner   swing0               ff_hot_caplow fast=0            360.334    360.351      0.017      11.03 within
corner   swing1               tt fast=1                       355.887    355.902     0.0152      10.59 within
corner   swing1               tt fast=0                       357.604    357.617     0.0133      10.76 within
corner   swing1               ss_cold fast=1                  373.368    373.317    -0.0508      12.34 within
corner   swing1               ss_cold fast=0                  376.059    376.069     0.0092      12.61 within
corner   swing1               ff_hot fast=1                   320.979    321.008     0.0293      7.098 within
corner   swing1               ff_hot fast=0                   318.255    318.309     0.0537      6.825 within
corner   swing1               ss_cold_caphigh fast=1          345.434    345.391    -0.0428      9.543 within
corner   swing1               ss_cold_caphigh fast=0          346.886    346.935     0.0499      9.689 within
corner   swing1               ff_hot_caplow fast=1            358.912    358.935     0.0228      10.89 within
corner   swing1               ff_hot_caplow fast=0            360.326    360.347     0.0206      11.03 within
pixel    swing                tt fast=1                       359.491    359.726     0.2354      10.95 within
pixel    swing                tt fast=0                       361.103    361.324     0.2209      11.11 within
pixel    swing                ss_cold fast=1                  377.695    377.654    -0.0406      12.77 within
pixel    swing                ss_cold fast=0                  380.226    380.198    -0.0282      13.02 within
pixel    swing                ff_hot fast=1                   325.489    325.416    -0.0736      7.549 within
pixel    swing                ff_hot fast=0                   323.205    323.201     -0.004       7.32 within
pixel    swing                ss_cold_caphigh fast=1          348.747    348.788     0.0411      9.875 within
pixel    swing                ss_cold_caphigh fast=0          350.214     350.25     0.0367      10.02 within
pixel    swing                ff_hot_caplow fast=1            363.891    364.233     0.3425      11.39 within
pixel    swing                ff_hot_caplow fast=0            365.253    365.594     0.3414      11.53 within
======== ==================== ============================ ========== ========== ========== ========== ======

5. Standby
----------

The standby mode added the wake bench (ten runs on the extracted core), the
power deck and the bypass_to_vss fault (one run each), and 20 us of wake to
every sequencer bench. The settle bench now starts its run 4 us after reset
instead of 60 us, because the column sleeps from reset and no bias has to
settle first. Run C is ``bash .ci/run`` on a clean clone of commit 0afd141
on 8 cores, and run D the same pinned to two cores with ``taskset -c 0,1``.
Both ended in SIGNOFF PASS on all four configurations with all six faults
caught, and their totals are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - Wall time
     - CPU time of make test
     - CPU s of the simulation runs
   * - C
     - 8
     - 731 s (12.2 min)
     - 4,977 s (82.9 min)
     - 4,890
   * - D
     - 2
     - 1,840 s (30.7 min)
     - 3,617 s (60.3 min)
     - 3,545

The new benches cost the following in run D: the wake bench 236.2 CPU s for
its ten runs, the power deck 9.9 s, and the bypass fault 13.9 s. The settle
benches took 647.5 s on the column and 637.2 s on the core, against 600 and
614 s in run B. The logic bench took 64.3 s, against 33.2 s in run B before the
wake checks.

6. Row Driver
-------------

The row driver's own sign-off added ten swing runs of about a second each
and one LVS fault, and every bench of signoff/column.toml that holds the row
driver now simulates its extraction. Runs H and I are ``bash .ci/run`` on
clean clones of commits fd726cc and e79d1e7, which hold the same design,
and run K is commit e79d1e7 pinned to two cores with ``taskset -c 0,1``.
Run J is the commit before the row driver was drawn, 4716cda, run again on
the same day on 8 cores, and run L is commit 51b9d8b on 8 cores, which
differs from e79d1e7 in its documents only. Runs M (8 cores) and N (two
cores) are the last, on commits acc7e9e and e9f8189, whose layout scripts
write the same GDS as e79d1e7's, and they gave every figure of run H again. Every run ended in SIGNOFF PASS on every
configuration with every fault caught, and their totals are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Cores
     - Wall time
     - CPU time of make test
     - Logic bench (CPU s)
   * - H
     - fd726cc
     - 8
     - 1,470 s (24.5 min)
     - 9,934 s (165.6 min)
     - 126.5
   * - I
     - e79d1e7
     - 8
     - 1,167 s (19.5 min)
     - 8,199 s (136.7 min)
     - 122.1
   * - J
     - 4716cda
     - 8
     - 919 s (15.3 min)
     - 6,370 s (106.2 min)
     - 96.8
   * - K
     - e79d1e7
     - 2
     - 3,179 s (53.0 min)
     - 6,283 s (104.7 min)
     - 119.3
   * - L
     - 51b9d8b
     - 8
     - 1,042 s (17.4 min)
     - 7,257 s (121.0 min)
     - 102.2
   * - M
     - acc7e9e
     - 8
     - 915 s (15.3 min)
     - 6,373 s (106.2 min)
     - 120.2
   * - N
     - e9f8189
     - 2
     - 2,427 s (40.5 min)
     - 4,732 s (78.9 min)
     - 75.7

The logic bench simulates the RTL alone, so it marks the machine's speed.
It took 64.3 CPU s in run D and 71.5 s in run F, so on this day the machine
ran 1.4 to 1.9 times slower, and the 8-core budget of 15 min was missed by
run J, which holds none of this work, as well as by runs H, I and L. Scaled
by the logic bench's time, run L would have taken about 16.4 min at run J's
speed and 12.1 min at run F's.

The cost of the change itself was measured with three runs at a time side
by side on an otherwise idle machine, from the decks that ``signoff sim``
wrote. With ``rusage`` in the column's settle deck at tt in
a fast row, every variant took 39,043 to 39,372 time points and about
101,000 iterations. The transient analysis took the times listed below.

.. list-table::
   :header-rows: 1

   * - Netlists
     - Transient analysis (s)
   * - Commit 4716cda: core before its rails, row driver as schematic
     - 43.8
   * - Core with its rails, row driver as schematic
     - 44.4
   * - Core with its rails, row driver extracted (commit fd726cc)
     - 50.2

A second set of three, from the same deck with the row driver's netlist
edited, took 47.8 s with the schematic row driver, 50.1 s with the
extraction's wiring capacitances removed and 54.8 s with the extraction as
it is. The extracted row driver therefore costs 13 to 15 % for each time
point of a column bench, about two thirds of it in its wiring capacitances
and one third in its six extra fingers (design_review.rst, R51).

7. Slow Process Hot
-------------------

signoff/hot.toml adds the settle_step bench, four runs (both modes at 1.62
and 1.98 V) of one wake and six rows each, with the same largest step of
10 ns as bench/settle.spice. The ripple sweep gained 90 and 180 kHz, each
run with both signs of the sine, so each of its ten runs holds sixteen
transients, the quiet one among them, instead of fourteen. Runs O and P are ``bash .ci/run`` on clean
clones of commits f426837 and 07aa53e on 8 cores, and run Q is 07aa53e
pinned to two cores with ``taskset -c 0,1``. Every run ended in SIGNOFF
PASS on all six configurations with every fault caught. The runs and CPU
seconds of the benches that changed are listed below, from ``tclsh
bench/cost.tcl build/signoff`` as .ci/run printed it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run O
     - Run P
     - Run Q
   * - hot settle_step
     - 2 runs, 188.8 s
     - 4 runs, 367.8 s
     - 4 runs, 415.3 s
   * - column ripple
     - 10 runs, 905.4 s
     - 10 runs, 873.6 s
     - 10 runs, 814.5 s
   * - all benches
     - 195 runs, 5,267.8 s
     - 197 runs, 5,295.8 s
     - 197 runs, 5,027.6 s

The totals of ``make test`` are listed below, timed from outside by
``/usr/bin/time``.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Cores
     - Wall time
     - CPU time of make test
     - Logic bench (CPU s)
   * - O
     - f426837
     - 8
     - 798 s (13.3 min)
     - 5,394 s (89.9 min)
     - 72.0
   * - P
     - 07aa53e
     - 8
     - 812 s (13.5 min)
     - 5,426 s (90.4 min)
     - 66.5
   * - Q
     - 07aa53e
     - 2
     - 2,616 s (43.6 min)
     - 5,149 s (85.8 min)
     - 62.9

Run Q gave every figure of run P again, and both stay within the budgets
of 15 min on 8 cores and 60 min and 90 CPU min on two. A two-core run of
commit f426837 was stopped after 9 minutes, when the bias source was
redrawn, and is not listed.

8. Fast Process Hot
-------------------

signoff/fast_hot.toml adds one run of the settle_step bench, one wake and
six rows at ff_hot_caplow in fast rows. Run Y is ``bash .ci/run`` on a
clean clone of commit 3126a05 on 8 cores, and run Z the same commit pinned
to two cores with ``taskset -c 0,1``. Both ended in SIGNOFF PASS on all
seven configurations with every fault caught. Run Z ran while other runs
used cores 2 to 7 for its first 25 minutes. The runs and CPU seconds of the
new bench and of all benches are listed below, from ``tclsh bench/cost.tcl
build/signoff`` as .ci/run printed it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run Y
     - Run Z
   * - fast_hot settle_step
     - 1 run, 73.9 s
     - 1 run, 68.7 s
   * - all benches
     - 202 runs, 6,043.8 s
     - 202 runs, 5,945.9 s

The totals of ``make test`` are listed below, timed from outside by
``/usr/bin/time``.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Cores
     - Wall time
     - CPU time of make test
     - Logic bench (CPU s)
   * - Y
     - 3126a05
     - 8
     - 919 s (15.3 min)
     - 6,186 s (103.1 min)
     - 66.8
   * - Z
     - 3126a05
     - 2
     - 3,083 s (51.4 min)
     - 6,073 s (101.2 min)
     - 68.2

Run Y is 0.3 min over the budget of 15 min on 8 cores. Run Z stays within
60 min on two cores but is over the budget of 90 CPU min. Run AA, commit
a854d10, which changes documents and pictures only, was pinned to two
cores with nothing else running. It took 2,747 s (45.8 min) and 5,404 CPU s
(90.1 min), 4 s over the budget, with the logic bench at 63.7 CPU s, the
fast_hot settle_step run at 88.5 CPU s and all benches at 5,280.1 CPU s in
202 runs.
