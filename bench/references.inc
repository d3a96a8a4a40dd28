* ============================================================================
* references.inc  Bench reference levels VR and VC
* ============================================================================
* VR sits 0.11 V above its first value of 0.47 V, so the gate stays near
* ground at 6 fF with the reference capacitor high (ff_hot), where the reset
* switch leaks, while the column keeps its headroom at ss_cold and 16 fF.
.param vrlevel=0.58 vclevel=1.20
