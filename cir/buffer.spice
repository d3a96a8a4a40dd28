* ============================================================================
* buffer.spice  Unity-gain two-stage Miller output buffer
* ============================================================================

* ----------------------------------------------------------------------------
* Open-loop amplifier
* ----------------------------------------------------------------------------
.subckt amp inp inn out nbias vdd vss

* tail
xm5   tail  nbias vss   vss sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 2 uA, slew 1.1 V/us into Cc

* input pair
xm1   d1    inn   tail  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2.5 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 25 um2 matching, weak inversion
xm2   n1    inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2.5 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 25 um2 matching, weak inversion

* load mirror
xm3   d1    d1    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58  $ lvt for range, 40 um2 matching
xm4   n1    d1    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58  $ lvt for range, 40 um2 matching

* second stage
xm6   out   n1    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=40   l=2   ad=11.6  as=11.6  pd=80.58 ps=80.58  $ 8x load W/L, VSG matches at 7 uA
xrl   out   vss   vss       sky130_fd_pr__res_high_po   w=0.35 l=140                                      $ 140k, 7 uA at 1 V

* The second stage is loaded by a resistor instead of an NMOS mirror, because
* the kit's nfet_01v8 makes about 2.2 times 4kT gm of channel noise at this
* bias. The load must sink the tail current times (1 + Cout/Cc) at 0.79 V, or
* xm6 cuts off on a falling step and the output recovers too late for the hold.

* compensation
xrz   n1    nz    vss       sky130_fd_pr__res_high_po   w=0.35 l=24                                       $ 26k, zero near the second pole for phase margin
xcc1  nz    out             sky130_fd_pr__cap_mim_m3_1  w=30   l=30                                       $ Cc 1.8 pF, sets noise

* output capacitor
xco1  out   vss             sky130_fd_pr__cap_mim_m3_1  w=30   l=30                                       $ 1.8 pF, limits noise above UGF

.ends amp

* ----------------------------------------------------------------------------
* Unity-gain buffer
* ----------------------------------------------------------------------------
.subckt buffer inp out nbias vdd vss
xamp  inp   out   out   nbias vdd   vss amp
.ends buffer
