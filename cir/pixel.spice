* ============================================================================
* pixel.spice  Microbolometer pixel with PMOS follower and reset
* ============================================================================
.subckt pixel col bol va vb rst sel vr vss

* Every device carries m=1, because ngspice passes an instance's m down to a
* nested kit device only where that device already has one, and the benches
* stand 239 column and 319 row neighbours in with m.

* source follower
xmp   drain bol  col   col  sky130_fd_pr__pfet_01v8_lvt  w=3    l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  m=1  $ lvt: VSG 0.50 V at tt against 1.10 V; well on source kills body effect
xmsel drain sel  vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  m=1  $ in the drain, so it costs no headroom

* reset
xmrst bol   rst  vr    vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42  m=1  $ thick oxide, long L: leaks 8 times less with the gate below ground

* reference capacitor
xcr   bol   vb   sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68                                      m=1  $ 16 fF, top plate on the gate to keep Cg small
.ends pixel
