* ============================================================================
* array.inc  Loads of the pixel array on the row and column lines
* ============================================================================

* ----------------------------------------------------------------------------
* Rest of one row
* ----------------------------------------------------------------------------
* The other 319 pixels of a row sit on a dummy column held at the column's
* typical level by a bench source, which stands for their own columns and
* current sources. One instance with m = 319 carries all of them, so its
* bolometer is 319 times the pixel's.
.subckt rowload rst sel va vb vr cs=16f
xother coldummy bolother va vb rst sel vr 0 pixel m=319
cother bolother va {319*cs}
vcold  coldummy 0 1.1
.ends rowload

* ----------------------------------------------------------------------------
* Rest of one column
* ----------------------------------------------------------------------------
* The unselected pixels hold their reset on and their select off. Extraction
* gives each follower well its area capacitance only, so the sidewall
* junction of all 240 wells on the line is added from the kit's n-well diode
* and the drawn well perimeter (wellperim, um). The diode needs a non-zero
* area, so it gets a negligible one.
.param wellperim=14.30
.subckt columnload col vpulse vdd vr idle=239
xidle  col idle 0 vpulse vdd 0 vr 0 pixel m={idle}
xwell  0 col sky130_fd_pr__model__parasitic__diode_pd2nw area=1e-6 perim={wellperim} m=240
.ends columnload
