* two cells, one flat
.subckt pixel col bol
X0 drain bol col col sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
.ends pixel
.subckt column col out
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1
X8 xbuf_xamp_d1 out xbuf_xamp_tail
+ vss sky130_fd_pr__nfet_01v8_lvt ad=1 w=5 l=2.5
X27 out xcds_clampb xcds_mc vss sky130_fd_pr__nfet_01v8_lvt w=1
Cw0 out vss 1e-15
.ends column
