* ============================================================================
* column.spice  Column core: bias, clamp and hold, buffer
* ============================================================================
.include colbias.spice
.include cds.spice
.include buffer.spice

.subckt column col out vc iref fast standby bypass clamp hold vdd vss
xbias iref fast standby bypass col nbias out vdd vss colbias
xcds  col  h    out vc    clamp hold vdd vss cds
xbuf  h    out  nbias vdd vss buffer
.ends column
