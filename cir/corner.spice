* ============================================================================
* corner.spice  Array corner, two column cores under 2 x 2 pixels
* ============================================================================
.include pixel.spice
.include column.spice

* Nets join only where a line runs to a cell's edge and meets its
* neighbour's. The cores' vdd channels stop short of the seam and the pixels'
* vr lines end at the cores' top edge, so each column keeps its own vdd and
* vr. The vss lines of the cores and of the pixel columns meet only through
* the substrate, which makes them one net here.
.subckt corner col0 col1 out0 out1 bol00 bol01 bol10 bol11
+ va0 vb0 rst0 sel0 va1 vb1 rst1 sel1 vr0 vr1
+ vc iref fast standby bypass clamp hold vdd0 vdd1 vss

* column cores
xcol0  col0 out0  vc  iref fast standby bypass clamp hold vdd0 vss column
xcol1  col1 out1  vc  iref fast standby bypass clamp hold vdd1 vss column

* row 0, on the cores
xpix00 col0 bol00 va0 vb0  rst0 sel0  vr0  vss  pixel
xpix01 col1 bol01 va0 vb0  rst0 sel0  vr1  vss  pixel

* row 1
xpix10 col0 bol10 va1 vb1  rst1 sel1  vr0  vss  pixel
xpix11 col1 bol11 va1 vb1  rst1 sel1  vr1  vss  pixel
.ends corner
