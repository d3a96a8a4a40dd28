* ============================================================================
* references.inc  Bench references: pulse rail, VR, VC, IREF
* ============================================================================
* VR sits 0.11 V above its first value of 0.47 V, so the gate stays near
* ground at 6 fF with the reference capacitor high (ff_hot), where the reset
* switch leaks, while the column keeps its headroom at ss_cold and 16 fF.
.param vrlevel=0.58 vclevel=1.20

* pulse rail and levels
vpr   vpsrc  0 {vpulse}
rpr   vpsrc  vpulse 10
vvr   vrsrc  0 {vrlevel}
rvr   vrsrc  vr 100
vvc   vcsrc  0 {vclevel}
rvc   vcsrc  vc 100

* ----------------------------------------------------------------------------
* Bias reference
* ----------------------------------------------------------------------------
* IREF sinks 1 uA through 10 MOhm of source impedance while awake and nothing
* in standby, when the chip's bias generator sleeps with the columns. The
* smooth step keeps the current continuous for the solver, and the switch
* opens the source impedance, which keeps its thermal noise. So 1 uA plus
* what flows in the 10 MOhm, about 0.1 uA, is drawn from the pin. With
* irefexact=1 the sink takes that much less, and exactly 1 uA is drawn.
.param irefexact=0
.subckt irefsource iref standby
bsink iref 0   i=(1e-6 - {irefexact} * v(iref, src) / 10meg)
+              * 0.5 * (1 - tanh((v(standby) - {vdd/2}) / 0.05))
rsrc  iref src 10meg
ssrc  src  0   0 standby awake
.model awake sw vt={-vdd/2} vh=0.05 ron=1 roff=1e16
.ends irefsource
