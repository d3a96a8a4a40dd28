* ============================================================================
* colbias.spice  Cascoded PMOS column current source with mode switch
* ============================================================================
.subckt colbias iref fast standby bypass col nbias pu vdd vss

* reference diode
xmpr  iref iref vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58  m=2   $ 1 uA, fingers as drawn

* gate line filter
xrf1  iref  pg1  vss  sky130_fd_pr__res_high_po w=0.35 l=500                   $ six 0.5 MOhm segments, 3 MOhm
xrf2  pg1   pg2  vss  sky130_fd_pr__res_high_po w=0.35 l=500
xrf3  pg2   pg3  vss  sky130_fd_pr__res_high_po w=0.35 l=500
xrf4  pg3   pg4  vss  sky130_fd_pr__res_high_po w=0.35 l=500
xrf5  pg4   pg5  vss  sky130_fd_pr__res_high_po w=0.35 l=500
xrf6  pg5   pg   vss  sky130_fd_pr__res_high_po w=0.35 l=500
xcf1  pg    vdd       sky130_fd_pr__cap_mim_m3_1 w=21.8  l=22.5                 $ 4 pF to vdd, corner near 13 kHz, VSG held on a supply step
xcf2  pg    vdd       sky130_fd_pr__cap_mim_m3_1 w=21.8  l=22.5
xcf3  pg    vdd       sky130_fd_pr__cap_mim_m3_1 w=21.8  l=22.5
xcf4  pg    vdd       sky130_fd_pr__cap_mim_m3_1 w=21.8  l=22.5

* nbias for the buffer
xmpn  nbias pg   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 uA, one finger of the reference diode, so the buffer's bias tracks IREF at every corner
xmnb  nbias nbias vss vss  sky130_fd_pr__nfet_01v8     w=1.5  l=4   ad=0.44 as=0.44 pd=3.58 ps=3.58  $ 0.5 uA diode, 1.5 copies wide, so each copy takes 0.33 uA

* cascode gate bias
xmnc  pcas  nbias vss vss  sky130_fd_pr__nfet_01v8     w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.33 uA
xmpb  pcas  pcas vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak diode, VSG about 0.2 V over the cascodes

* slow branch, always on
xmps  ns    pg   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58  m=10  $ 5 uA, small gate so row starts barely kick pg
xmcs  col   pcas ns   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt cascode leaves 0.3 V headroom

* fast branch
xmpf  nf    pg   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58  m=14  $ 7 uA more when fast
xmsw  nfs   fastb nf  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drain-side switch keeps the gate line still
xmcf  col   pcas nfs  vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6

* output buffer's pull-up
xmpu  pu    pg   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58  m=3   $ 1.5 uA on the filtered gate line, so VDD ripple leaves it unchanged

* standby
* With IREF off, the switch holds the gate line at vdd, so every mirror
* branch, the buffer's bias and its pull-up are off. At wake the filter is
* bypassed until CF has charged from the diode, because through 3 MOhm it
* would take about 100 us. The bypass is a CMOS switch: pg sits one VSG
* below vdd, so the NMOS alone is near threshold at 1.98 V and 85 C, where
* its source is high, and the PMOS alone at 1.62 V and -20 C.
xmup  pg    standbyb vdd vdd sky130_fd_pr__pfet_01v8   w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, leaks little onto pg while awake
xmby  pg    bypass   iref vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ NMOS half, carries the switch at low vdd
xmbp  pg    bypassb  iref vdd sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ PMOS half, pg within 0.1 mV of the diode at bypass fall at ss, 85 C, 1.98 V
xmbn  bypassb bypass vss vss sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ bypass inverter, minimum size
xmbi  bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8   w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, so it leaks little in standby, when it is off
xmsn  standbyb standby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp  standbyb standby vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* mode inverter
xmfn  fastb fast vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfp  fastb fast vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends colbias
