* ============================================================================
* colpair.spice  Two columns of the array, cores under 2 x 2 pixels
* ============================================================================
.include pixel.spice
.include column.spice

* Nets join only where a line runs to a cell's edge and meets its
* neighbour's. The cores' supply rails run to both side edges, and each core
* takes its pixel column's vss line on a stub at its top edge. The pixels' vr
* lines end at the cores' top edge, so each column keeps its own vr.
.subckt colpair col0 col1 out0 out1 bol00 bol01 bol10 bol11
+ va0 vb0 rst0 sel0 va1 vb1 rst1 sel1 vr0 vr1
+ vc iref fast standby bypass clamp hold vdd vss

* column cores
xcol0  col0 out0  vc  iref fast standby bypass clamp hold vdd vss column
xcol1  col1 out1  vc  iref fast standby bypass clamp hold vdd vss column

* row 0, on the cores
xpix00 col0 bol00 va0 vb0  rst0 sel0  vr0  vss  pixel
xpix01 col1 bol01 va0 vb0  rst0 sel0  vr1  vss  pixel

* row 1
xpix10 col0 bol10 va1 vb1  rst1 sel1  vr0  vss  pixel
xpix11 col1 bol11 va1 vb1  rst1 sel1  vr1  vss  pixel
.ends colpair
