* ============================================================================
* cds.spice  Clamp and hold capacitors with T-switches
* ============================================================================

* ----------------------------------------------------------------------------
* Transmission gate
* ----------------------------------------------------------------------------
.subckt tgate a b on onb vdd vss
xn    a on  b vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, passes the low end at ss and 1.62 V
xp    a onb b vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, under 50 kOhm at 0.79 V and ss, -20 C
.ends tgate

.subckt tsmall a b on onb vdd vss
xn    a on  b vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ least channel charge
xp    a onb b vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tsmall

* ----------------------------------------------------------------------------
* Control inverter
* ----------------------------------------------------------------------------
.subckt ctlinv in out vdd vss
xn    out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp    out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends ctlinv

* ----------------------------------------------------------------------------
* Clamp and hold
* ----------------------------------------------------------------------------
.subckt cds col h out vc clamp hold vdd vss

* clamp capacitor, four 0.5 pF units
xccl1 x col sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ top plate on x
xccl2 x col sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccl3 x col sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccl4 x col sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* hold capacitor, one unit
xch   h   vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ referred to ground, not vdd

* switch controls
xic1  clamp  clampb vdd vss ctlinv
xic2  clampb clampd vdd vss ctlinv
xih1  hold   holdb  vdd vss ctlinv
xih2  holdb  holdd  vdd vss ctlinv

* clamp T-switch
* While open, its middle node follows the output, so the device on x sees
* only the buffer offset and leaks almost nothing at 85 C.
xtc1  x   mc  clampd clampb vdd vss tgate
xtc2  mc  vc  clampd clampb vdd vss tgate
xtcg  mc  out clampb clampd vdd vss tsmall

* hold T-switch
* The half next to h is small, because its channel charge lands on h as the
* hold opens, and the output must settle from that step before the read
* window opens.
xth1  x   mh  holdd  holdb  vdd vss tgate
xth2  mh  h   holdd  holdb  vdd vss tsmall
xthg  mh  out holdb  holdd  vdd vss tsmall
.ends cds
