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
xm9   pb    nbias vss   vss sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58  ps=2.58         $ 0.36 uA, copy of the nbias diode
xm10  pb    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29 as=0.29 pd=2.58  ps=2.58         $ VDD-referred gate of the fold sources and cascodes

* tail and input pair
xm5   tail  nbias vss   vss sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=4    $ 1.43 uA, slews Cc at 0.38 V/us
xm1   f1    inn   tail  vss sky130_fd_pr__nfet_01v8_lvt w=6    l=1    ad=1.74 as=1.74 pd=12.58 ps=12.58        $ small gate, little charge kicked back onto h
xm2   f2    inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=6    l=1    ad=1.74 as=1.74 pd=12.58 ps=12.58

* fold sources and cascodes
xm3a  f1    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=8    ad=1.45 as=1.45 pd=10.58 ps=10.58        $ 1.79 uA, above the tail, so no cascode cuts off while slewing
xm3b  f2    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=8    ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4a  m     pb    f1    vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58         $ wide and short, VSG under the fold sources' by their VSD
xm4b  n1    pb    f2    vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58

* mirror, degenerated
xm8a  m     m     s8a   vss sky130_fd_pr__nfet_01v8     w=2    l=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
xm8b  n1    m     s8b   vss sky130_fd_pr__nfet_01v8     w=2    l=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
xr8a  s8a   vss   vss       sky130_fd_pr__res_high_po   w=0.35 l=250                                            $ 250k, cuts the mirror's channel noise to a third
xr8b  s8b   vss   vss       sky130_fd_pr__res_high_po   w=0.35 l=250

* second stage
xm6   out   n1    vss   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58        $ weak inversion, most gm for its 1.5 uA

* compensation
xrz   n1    nz    vss       sky130_fd_pr__res_high_po   w=0.35 l=55                                             $ 55k, zero under the second pole, 65 deg or more at every corner
xcc1  nz    out             sky130_fd_pr__cap_mim_m3_1  w=25   l=25                                             $ Cc 3.75 pF, noise against slewing at ff_hot
xcc2  nz    out             sky130_fd_pr__cap_mim_m3_1  w=25   l=25
xcc3  nz    out             sky130_fd_pr__cap_mim_m3_1  w=25   l=25

* output capacitor
* An inversion-mode MOS capacitor holds four times the MIM's capacitance per
* area, and the output never falls below 0.7 V, where it stays above threshold.
xco   vss   out   vss   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=10   ad=2.9  as=2.9  pd=20.58 ps=20.58  m=8    $ 6 pF, limits the second stage's noise

.ends amp

* ----------------------------------------------------------------------------
* Unity-gain buffer
* ----------------------------------------------------------------------------
.subckt buffer inp out nbias vdd vss
xamp  inp   out   out   nbias vdd   vss amp
.ends buffer
