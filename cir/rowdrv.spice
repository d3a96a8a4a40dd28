* ============================================================================
* rowdrv.spice  Row line drivers for reset, select and pulses
* ============================================================================
.subckt rowdrv rst_in sel_in pulse_in rst sel va vb vdd vpulse vss

* reset line
* The reset falls over a few hundred ns, so most of the switch channel charge
* returns to VR and the gate's release step stays small.
xr1n  rstb  rst_in vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xr1p  rstb  rst_in vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xr2n  rst   rstb   vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, so the reset opens slowly
xr2p  rst   rstb   vdd    vdd    sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 320 reset gates and wire, about 1.3 pF

* select line
xs1n  selb  sel_in vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1p  selb  sel_in vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xs2n  sel   selb   vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2p  sel   selb   vdd    vdd    sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* pulse predriver
xp1n  pulseb pulse_in vss vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1p  pulseb pulse_in vdd vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* VA and VB stages on the pulse rail
* Their inputs swing to vdd, above vpulse, so the PMOS turns fully off.
xan   va    pulseb vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 320 bolometers and wire, about 5 pF
xap   va    pulseb vpulse vpulse sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xbn   vb    pulse_in vss  vss    sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 320 reference capacitors and wire
xbp   vb    pulse_in vpulse vpulse sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
.ends rowdrv
