* ============================================================================
* corner.spice  Array corner, row drivers beside two columns
* ============================================================================
.include colpair.spice
.include rowdrv.spice

* The row drivers' rails run on to the next driver up, and their vss meets
* the columns' vss only through the substrate. Their vdd is kept apart from
* the cores' as vddrow.
.subckt corner col0 col1 out0 out1 bol00 bol01 bol10 bol11
+ rst_in0 sel_in0 pulse_in0 rst_in1 sel_in1 pulse_in1 va0 vb0 rst0 sel0
+ vr0 vr1 vc iref fast standby bypass clamp hold vdd vddrow vpulse vss

* row drivers
xdrv0 rst_in0 sel_in0 pulse_in0 rst0 sel0 va0 vb0 vddrow vpulse vss rowdrv
xdrv1 rst_in1 sel_in1 pulse_in1 rst1 sel1 va1 vb1 vddrow vpulse vss rowdrv

* two columns
xpair col0 col1 out0 out1 bol00 bol01 bol10 bol11
+     va0 vb0 rst0 sel0 va1 vb1 rst1 sel1 vr0 vr1
+     vc iref fast standby bypass clamp hold vdd vss colpair
.ends corner
