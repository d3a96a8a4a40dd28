* ============================================================================
* buffer.spice  Unity-gain folded-cascode Miller output buffer
* ============================================================================

* ----------------------------------------------------------------------------
* Open-loop amplifier
* ----------------------------------------------------------------------------
* The first stage is folded onto a ground-referred mirror, so the second stage
* is an NMOS whose gate, source and Cc all refer to ground. The pull-up current
* source of the output comes from the column bias (colbias pu), on the filtered
* gate line, so VDD ripple moves neither end of Cc nor the output current.
.subckt amp inp inn out nbias vdd vss

* fold bias
xm9   pb     nbias  vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58  ps=2.58          $ 0.32 uA, copy of the nbias diode
xm10  pb     pb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29 as=0.29 pd=2.58  ps=2.58          $ VDD-referred gate of the fold sources and cascodes

* tail and input pair
xm5   tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=4     $ 1.2 uA at every corner, slews Cc at 0.32 V/us
xm1   f1     inn    tail   vss    sky130_fd_pr__nfet_01v8_lvt w=9    l=1    ad=2.61 as=2.61 pd=18.58 ps=18.58         $ 2.6 mV sigma in the pair, kick-back still inside the settling error
xm2   f2     inp    tail   vss    sky130_fd_pr__nfet_01v8_lvt w=9    l=1    ad=2.61 as=2.61 pd=18.58 ps=18.58

* fold sources and cascodes
xm3a  f1     pb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=5    l=8    ad=1.45 as=1.45 pd=10.58 ps=10.58         $ 1.38 uA, above the tail, so no cascode cuts off while slewing
xm3b  f2     pb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=5    l=8    ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4a  m      pb     f1     vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58          $ wide and short, VSG under the fold sources' by their VSD
xm4b  shift  pb     f2     vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58

* level shifters
* The mirror's diode sits near 0.95 V and the second stage's gate near 0.45 V.
* One matched VGS on each side puts the cascode drains (m, shift) and the
* mirror drains (mirror, n1) at equal voltages, which removes the systematic
* offset. In series with current sources, the shifters add no noise.
xm7a  m      m      mirror vss    sky130_fd_pr__nfet_01v8_lvt w=6    l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58
xm7b  shift  shift  n1     vss    sky130_fd_pr__nfet_01v8_lvt w=6    l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58

* mirror, degenerated
xm8a  mirror m      s8a    vss    sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58  ps=2.58          $ small gate keeps the mirror pole above the loop
xm8b  n1     m      s8b    vss    sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58  ps=2.58
xr8a  s8a    vss    vss           sky130_fd_pr__res_high_po   w=0.35 l=250                                            $ 250k, cuts the mirror's channel noise to a third
xr8b  s8b    vss    vss           sky130_fd_pr__res_high_po   w=0.35 l=250

* second stage
xm6   out    n1     vss    vss    sky130_fd_pr__nfet_01v8_lvt w=10   l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58         $ weak inversion, most gm for its 1.5 uA

* compensation
xrz   n1     nz     vss           sky130_fd_pr__res_high_po   w=0.35 l=60                                             $ 60k, zero under the second pole, a higher value leaves a slow tail in the read window
xcc1  nz     out                  sky130_fd_pr__cap_mim_m3_1  w=25   l=25                                             $ Cc 3.75 pF, noise against slewing at ff_hot
xcc2  nz     out                  sky130_fd_pr__cap_mim_m3_1  w=25   l=25
xcc3  nz     out                  sky130_fd_pr__cap_mim_m3_1  w=25   l=25

* output capacitor
* An inversion-mode MOS capacitor holds four times the MIM's capacitance per
* area, and the output never falls below 0.7 V, where it stays above threshold.
xco   vss    out    vss    vss    sky130_fd_pr__nfet_01v8_lvt w=10   l=10   ad=2.9  as=2.9  pd=20.58 ps=20.58 m=8     $ 6 pF, limits the second stage's noise

.ends amp

* ----------------------------------------------------------------------------
* Unity-gain buffer
* ----------------------------------------------------------------------------
.subckt buffer inp out nbias vdd vss
xamp  inp   out   out   nbias vdd   vss amp
.ends buffer
