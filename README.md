# nanobolocolumn

nanobolocolumn is the readout column of an uncooled thermal camera whose pixels
are capacitive microbolometers, designed on the SKY130 PDK. A bolometer
capacitance CS that falls from 16 fF to 6 fF is turned into a correlated
double-sampled voltage of at least 250 mV for a later single-slope converter.
Each pixel drives its bolometer and a 16 fF MIM reference CR with anti-phase
1.2 V pulses, and a PMOS source follower copies the floating gate onto the
column line. The column clamps the line on a 2 pF capacitor, lets the pulse
move the clamped node and a 0.5 pF hold capacitor together, and buffers the
hold capacitor at unity gain. Both samples fall inside one release of the
pixel's reset switch, so the reset kT/C noise and the follower's VGS cancel,
and the output is VC minus the signal. The pixel, the row driver and the
column core are drawn by Magic Tcl scripts from the kit's device generators,
and every row of the specification is judged on their extracted netlists.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the
operating conditions, the row timing, every row's figure at each corner in the
schematic, extracted and model views, the plots and the model's equations.

## 1. Block Diagram

The signal path of one column is shown below.

```
  VA --||-- CS (bolometer)               vpulse rail
  VB --||-- CR 16 fF MIM          rowdrv (VA, VB, rst, sel), 319 more pixels on each row line
            |
  VR --MRST-- G --MP (pfet lvt, well on source)-- col --+-- colbias (cascoded PMOS source, fast/slow)
                   |                                     |   239 unselected pixels
                 MSEL (in MP's drain)                  CCL 2 pF
                   |                                     |
                  vss                  VC --clamp T-- X --hold T-- H -- CH 0.5 pF
                                                                   |
                                         buffer (folded-cascode Miller, unity gain) -- out (200 fF)
  readout.sv (sequencer and 240-row decoder, d_cosim) -- row_rst, row_sel, row_pulse, clamp, hold, read, row_fast
```

The blocks and their files are listed below.

| Block     | File                | Layout            | Ports                                               |
|-----------|---------------------|-------------------|-----------------------------------------------------|
| pixel     | cir/pixel.spice     | layout/pixel.tcl  | col bol va vb rst sel vr vss                        |
| rowdrv    | cir/rowdrv.spice    | layout/rowdrv.tcl | rst_in sel_in pulse_in rst sel va vb vdd vpulse vss |
| colbias   | cir/colbias.spice   | layout/colbias.tcl | iref fast standby bypass col nbias pu vdd vss      |
| cds       | cir/cds.spice       | layout/cds.tcl    | col h out vc clamp hold vdd vss                     |
| buffer    | cir/buffer.spice    | layout/buffer.tcl | inp out nbias vdd vss (open-loop amp: inp inn out nbias vdd vss) |
| column    | cir/column.spice    | layout/core.tcl   | col out vc iref fast standby bypass clamp hold vdd vss |
| colpair   | cir/colpair.spice   | layout/corner.tcl | two columns: two cores under 2 x 2 pixels |
| corner    | cir/corner.spice    | layout/corner.tcl | two row drivers beside colpair, the array corner |
| readout   | rtl/readout.sv, rtl/sequencer.sv, rtl/rowdecoder.sv | flow/ (stock flow) | clk rst_n fast run, row[7:0] row_rst[239:0] row_sel[239:0] row_pulse[239:0] clamp hold read row_fast standby bypass |
| model     | model/column_model.sv |                 | row_rst row_sel row_pulse clamp hold standby, real out |

A fast row lasts 20 us and a slow one 40 us, from a 5 MHz clock. The read
output is high from 6.0 to 19.0 us of a fast row (12.0 to 38.0 us slow), and a
converter starts its ramp there. One row's select falls on the clock edge on
which the next row's rises, and a row stays selected, with its reset closed,
through reset and standby, so the column source never leaves saturation.
Between frames the sequencer holds standby high, which turns the column's
source, buffer and bias off and stops IREF, and the clock may stop. When run
rises, the column wakes for 20 us before the first row, and its bias gate
line is charged from the reference diode around its filter for the first
8 us, through a CMOS switch whose NMOS half conducts at low VDD and PMOS
half at high VDD.

## 2. Layout

The pixel is 50 x 50 um. Its column line runs vertically on metal2 at x = 8 to
9 um, where the core's col stub lands, and rst, sel, va and vb run
horizontally, so that pixels abut into the 320 x 240 array. The follower sits
in its own n-well tied to the column line, and the floating gate carries
3.1 fF besides CR. The column core is 50 x 291.1 um: colbias (113.0 um) over
cds (89.1 um) over buffer (89.0 um), with every MIM capacitor over devices.
The standby and bypass lines cross the core on metal1 beside the fast line,
so that abutting cores join them, and so do a vdd rail along the bottom edge
and a vss rail along the top, as standard-cell rails do. A metal2 stub at
x = 40 to 41 um on the top edge takes the pixel column's vss line.
CCL and CH are five 15.66 um units two across, CH among the CCL units, with
dummy rows above and below. The buffer's input pair, folding sources and
mirror are common centroid with dummies, its output capacitor is an
inversion-mode MOS capacitor under the three Cc units, and the bias mirror's
1 um fingers, the buffer's pull-up among them, are interdigitated.
No control line runs under X or H, and the output climbs from the buffer to
its pull-up in colbias clear of both.

The row driver is 27 x 50 um, one pixel row tall. Its select, pulse and
reset stages are three rows of devices, each set at the height where its
line leaves the right edge: sel on metal1 at 15.0 to 15.5 um, vb on metal3
at 34.5 to 35.5 um, rst on metal1 at 36.5 to 37.0 um and va on metal3 at 44.0
to 45.0 um, as the pixel takes them. The inputs enter at the left edge on
metal1, and vss, vdd and vpulse run from the bottom edge to the top on
metal2, so that stacked drivers share them. The VA and VB PMOS fingers sit in
an n-well of their own on vpulse, 1.8 um from the predriver's well on vdd.

layout/corner.tcl places 2 x 2 pixels over two cores exactly as they abut
in the array (cell colpair) and two row drivers stacked at the pixels' left
(cell corner), so that DRC and LVS judge every joint of the three drawn
blocks. The cores' vdd and vss, and the pixel columns' vss, join by
abutment alone. The row drivers' vss rail meets the columns' vss in no
metal, only through the substrate, which Magic's extraction joins, so the
chip's supply grid must strap the two, and the row drivers' vdd is kept
apart from the cores' as vddrow. `make layout` writes the GDS into build/,
and `make pictures` redraws the four pictures below.

![Pixel layout](doc/pixel_layout.png) ![Row driver layout](doc/rowdrv_layout.png) ![Column core layout](doc/core_layout.png) ![Array corner layout](doc/corner_layout.png)

## 3. Results

Every row of the specification, and the project's own rows below it, is
judged by `signoff run signoff/column.toml`, one of the seven sign-offs of
`make test`. The worst figures below come from `bash .ci/run` on a clean clone
of commit 3126a05 with an empty HOME and the shared folder beside it, which
ended in SIGNOFF PASS on all seven configurations (run Y below).
doc/results.rst lists every corner of run Y, and doc/cost.rst every
figure of run A beside the run before the sign-off's cost was cut.

The last CI runs on 8 cores and on two are listed below, timed from outside
by `/usr/bin/time`. .ci/run prints each configuration's wall time and the
CPU time of `make test` at its end, and `make cost` the CPU time of every
bench. Run G simulated what run D did, apart from the corner's second
reference current, yet every bench took about 40 % more CPU time, so the
rise points to the machine's speed varying between runs rather than to the
design. Run E was made with nothing beside the clone, so the lock was not
compared.

Runs H to N were made on one day, on which the machine ran slower than
in runs C to G. The logic bench, which simulates RTL only and does not
change with the analog design, took 71.5 CPU s in run F and 64.3 s in run
D, but 96.8 s in run J, 102.2 s in run L, 122.1 s in run I and 119.3 s in
run K. Run J is the commit before the row driver was drawn, run again on
that day for comparison: it took 15.3 min on 8 cores, against 12.7 min for
the same design in run F. Runs H, I and L, of the design with the row driver
drawn, took 24.5, 19.5 and 17.4 min, so the 8-core time is over its budget of
15 min on that day with or without this work. Scaled by the logic bench's
time, run L would have taken about 16.4 min at run J's speed and 12.1 min
at run F's. The two-core run K stayed within its 60 min. Side by side on an
idle machine, the extracted row driver made the column's settle run at tt
13 to 15 % slower for each time point (doc/cost.rst, section 6). Commit
51b9d8b differs from e79d1e7 in its documents only. Commit acc7e9e redraws
the row driver's stages and the core's rails with shared procedures and
writes the same GDS, and e9f8189 differs from it in its documents only. The
last runs, M on 8 cores and N on two, gave every figure of run H again. Run
M took 15.3 min, 0.3 min over the 8-core budget, and run N 40.5 min, with
the logic bench at 120.2 and 75.7 CPU s.

Runs O to Q add signoff/hot.toml, the slow process at 85 C, and open the
hold 2.6 us after the pulse. Run O is commit f426837, with the hold moved
alone. Commit 07aa53e also draws the buffer's bias source as a finger of
the reference diode and runs the hot row at 1.98 V too, and runs P and Q
are that commit, and run Q gave every figure of run P again. A two-core run
of f426837 was stopped after 9 minutes, when the bias was redrawn, and gave
no figure. The logic bench took 72.0, 66.5 and 62.9 CPU s, as fast as in
run F. Run P took 13.5 min on 8 cores and run Q 43.6 min and 85.8 CPU min
on two, within the budgets of 15 min, 60 min and 90 CPU min.

| Run | Command                         | Commit  | Cores | Wall time | CPU time | Verdict |
|-----|---------------------------------|---------|-------|-----------|----------|---------|
| A   | `bash .ci/run`                  | 8ede6be | 8     | 10.1 min  | 72.5 min | SIGNOFF PASS on all four, five faults caught |
| B   | `taskset -c 0,1 bash .ci/run`   | 8ede6be | 2     | 29.1 min  | 56.8 min | SIGNOFF PASS on all four, five faults caught |
| C   | `bash .ci/run`                  | 0afd141 | 8     | 12.2 min  | 82.9 min | SIGNOFF PASS on all four, six faults caught |
| D   | `taskset -c 0,1 bash .ci/run`   | 0afd141 | 2     | 30.7 min  | 60.3 min | SIGNOFF PASS on all four, six faults caught |
| E   | `bash .ci/run`                  | e1f907f | 8     | 11.8 min  | 82.2 min | SIGNOFF PASS on all four, six faults caught |
| F   | `bash .ci/run`                  | 0c73e0d | 8     | 12.7 min  | 87.2 min | SIGNOFF PASS on all four, six faults caught |
| G   | `taskset -c 0,1 bash .ci/run`   | 0c73e0d | 2     | 39.9 min  | 78.9 min | SIGNOFF PASS on all four, six faults caught |
| H   | `bash .ci/run`                  | fd726cc | 8     | 24.5 min  | 165.6 min | SIGNOFF PASS on all five, seven faults caught |
| I   | `bash .ci/run`                  | e79d1e7 | 8     | 19.5 min  | 136.7 min | SIGNOFF PASS on all five, seven faults caught |
| J   | `bash .ci/run`                  | 4716cda | 8     | 15.3 min  | 106.2 min | SIGNOFF PASS on all four, six faults caught |
| K   | `taskset -c 0,1 bash .ci/run`   | e79d1e7 | 2     | 53.0 min  | 104.7 min | SIGNOFF PASS on all five, seven faults caught |
| L   | `bash .ci/run`                  | 51b9d8b | 8     | 17.4 min  | 121.0 min | SIGNOFF PASS on all five, seven faults caught |
| M   | `bash .ci/run`                  | acc7e9e | 8     | 15.3 min  | 106.2 min | SIGNOFF PASS on all five, seven faults caught |
| N   | `taskset -c 0,1 bash .ci/run`   | e9f8189 | 2     | 40.5 min  | 78.9 min  | SIGNOFF PASS on all five, seven faults caught |
| O   | `bash .ci/run`                  | f426837 | 8     | 13.3 min  | 89.9 min  | SIGNOFF PASS on all six, seven faults caught |
| P   | `bash .ci/run`                  | 07aa53e | 8     | 13.5 min  | 90.4 min  | SIGNOFF PASS on all six, seven faults caught |
| Q   | `taskset -c 0,1 bash .ci/run`   | 07aa53e | 2     | 43.6 min  | 85.8 min  | SIGNOFF PASS on all six, seven faults caught |
| U   | `bash .ci/run`                  | 660be12 | 8     | 14.9 min  | 97.7 min  | SIGNOFF PASS on all six, seven faults caught |
| V   | `taskset -c 0,1 bash .ci/run`   | 660be12 | 2     | 43.4 min  | 85.3 min  | SIGNOFF PASS on all six, seven faults caught |
| W   | `bash .ci/run`                  | 4d02b1b | 8     | 14.7 min  | 100.8 min | SIGNOFF PASS on all six, seven faults caught |
| X   | `bash .ci/run`                  | 862fdaf | 8     | 28.9 min  | 207.0 min | SIGNOFF PASS on all six, seven faults caught |
| Y   | `bash .ci/run`                  | 3126a05 | 8     | 15.3 min  | 103.1 min | SIGNOFF PASS on all seven, seven faults caught |
| Z   | `taskset -c 0,1 bash .ci/run`   | 3126a05 | 2     | 51.4 min  | 101.2 min | SIGNOFF PASS on all seven, seven faults caught |
| AA  | `taskset -c 0,1 bash .ci/run`   | a854d10 | 2     | 45.8 min  | 90.1 min  | SIGNOFF PASS on all seven, seven faults caught |

Runs U to W add the first row after a wake at ss, 85 C, 1.98 V to
signoff/hot.toml and make the filter bypass a CMOS switch (660be12), whose
inverter's PMOS is then drawn long (4d02b1b). In run W the hot rows read
settle_run 0.574 mV fast and 0.183 mV slow, settle_standby 0.577 mV fast
and 0.039 mV slow, and settle_step 0.190 mV at worst; offset 2.89 mV and
current_standby 1.43 nA, and every other figure of the tables below within
a tenth of its margin of run P. Run U ran beside four probe runs for its
first minutes. The 8-core CPU time of runs U and W is over the 90 CPU min
that the two-core run V stays within, and both stay within 15 min.

Run X is commit 862fdaf, which differs from 4d02b1b in its documents and
the core's and corner's pictures only, and gave again every figure that
this section quotes from run W. It ran on another machine, alone, at about
half the speed: the logic bench took 134.0 CPU s, against 62.9 to 72.0 s in
runs O to Q, and the whole run 12,419 CPU s against 6,048 s in run W. Its
28.9 min is over the budget of 15 min on 8 cores; no run on that machine
stayed within it, and no two-core run was made there.

Runs Y and Z add signoff/fast_hot.toml, whose one settle_step run took 73.9
and 68.7 CPU s, and draw the hold switch's half next to H at minimum size
(doc/failures.rst, item 58). The machine ran at run W's speed: the logic
bench took 66.8 and 68.2 CPU s, and the benches of run Y 6,044 CPU s in all,
against 6,048 s in run W. Run Y took 15.3 min, 0.3 min over the budget of
15 min on 8 cores, with the column's sign-off the longest at 909 s. Run Z
stayed within 60 min, but its 101.2 CPU min is over the 90 CPU min budget.
It ran while make crossings, the model run of make results, make pictures
and single bench runs used cores 2 to 7 for its first 25 minutes. Its
benches took 5,946 CPU s, about as much as run Y's 6,044 s on 8 cores,
where run V on two cores took 13 % less CPU time than run U on 8 cores
(85.3 against 97.7 CPU min).
Run AA is commit a854d10, which differs from 3126a05 in its documents and
the core's and corner's pictures only, pinned to two cores with nothing
else running. It gave every figure of run Y again and took 45.8 min and
5,404 CPU s (90.1 CPU min), 4 s over the budget of 90 CPU min. Its
fast_hot bench took 88.5 CPU s, so without it the run would have stayed
within the budget.

The pixel, the row driver and the column core are extracted (the view is "extracted" below),
and the worst value over the five locked corners and both modes that each row
names is given. The pixel is simulated from Magic's extraction with an
explicit m=1 on each device (`make extract`), so that the benches' 239 column
and 319 row neighbours multiply its devices. Only the n-well's sidewall
junction is added, from the kit's n-well diode and the drawn well perimeter,
because Magic extracts the well's area only.

| Row           | Limit           | Worst figure | Where                   | View      | Status |
|---------------|-----------------|--------------|-------------------------|-----------|--------|
| function_tt   | at least 250 mV | 350.4 mV     | tt, fast                | extracted | met |
| function      | at least 250 mV | 316.2 mV     | ff_hot, slow            | extracted | met |
| swing         | at least 250 mV | 316.2 mV     | ff_hot, slow            | extracted | met |
| settle        | at most 1 mV    | 0.727 mV     | ss_cold_caphigh, fast   | extracted | met |
| supply_step   | at most 3 mV    | 1.64 mV      | ss_cold, fast           | extracted | met |
| offset        | at most 5 mV (sigma) | 3.07 mV | tt, 30 mismatch samples | extracted | met |
| noise         | at most 250 uV  | 137.4 uV     | tt, fast (estimate from .noise) | extracted | met |
| noise_stretch | at most 150 uV  | 137.4 uV     | tt, fast                | extracted | met (stretch) |
| current_fast  | at most 40 uA   | 19.31 uA     | tt                      | extracted | met |
| current_slow  | at most 20 uA   | 12.10 uA     | tt                      | extracted | met |
| stability     | at least 60 deg | 68.6 deg     | ff_hot_caplow, slow     | extracted amplifier | met |
| model         | at most 3 %     | 0.101 %      | ff_hot_caplow           | model against extracted | met |
| logic_bench   | 0               | 0 failures   | 694 rows and 412 wakes, both modes | RTL and model | met |
| logic_reset   | 0               | 0 unknown outputs | eight reset stages | RTL       | met |
| flow_violations | 0             | 0            | routed                  | stock flow | met |
| flow_setup    | at least 0 ns   | 7.365 ns     | slow library corner     | stock flow | met |
| flow_hold     | at least 0 ns   | 0.158 ns     | fast library corner     | stock flow | met |

The project's own rows in the same configuration bound the buffer's supply
rejection and the column's noise, current and power more tightly. The ripple rows
run a whole row with the sine on VDD, and the psrr rows take the same bands
from an .ac run of the column core in its read window, with the hold node
floating, in about a second a corner. They gate CI like
the rows above and are never eased.

| Row               | Limit          | Worst figure | Where                          | View      | Status |
|-------------------|----------------|--------------|--------------------------------|-----------|--------|
| ripple_low        | at most 2 mV pp | 0.355 mV    | ff_hot, fast, 10 to 125 kHz    | extracted | met |
| ripple_mid        | at most 2 mV pp | 0.635 mV    | ff_hot, fast, 250 kHz to 1 MHz | extracted | met |
| ripple_high       | at most 2 mV pp | 0.729 mV    | ff_hot, fast, 1.7 to 10 MHz    | extracted | met |
| ripple_shift      | at most 2 mV   | 1.39 mV      | ss_cold, fast, at 180 kHz      | extracted | met |
| psrr_low          | at most 2 mV pp | 0.230 mV    | tt, fast, .ac from 10 to 125 kHz | extracted | met |
| psrr_mid          | at most 2 mV pp | 0.422 mV    | ff_hot_caplow, fast, .ac from 250 kHz to 1 MHz | extracted | met |
| psrr_high         | at most 2 mV pp | 0.504 mV    | ff_hot, slow, .ac from 1.7 to 10 MHz | extracted | met |
| noise_goal        | at most 140 uV | 137.4 uV     | tt, fast                       | extracted | met |
| current_fast_goal | at most 20 uA  | 19.31 uA     | tt                             | extracted | met |
| current_slow_goal | at most 16 uA  | 12.10 uA     | tt                             | extracted | met |
| current_standby   | at most 0.5 uA | 1.43 nA      | tt, from a transient in standby | extracted | met |
| power_goal        | at most 25 nW  | 20.95 nW     | tt, 240 fast rows at 30 Hz     | extracted | met |

The drawn blocks and the array corner have sign-offs of their own, which
ended in SIGNOFF PASS in the same run, with the results listed below.

| Configuration       | Checks                        | Row and worst figure                          |
|---------------------|-------------------------------|-----------------------------------------------|
| signoff/pixel.toml  | DRC (both decks), LVS, faults | swing 318.5 mV at ff_hot, slow, pixel extracted |
| signoff/core.toml   | DRC (both decks), LVS         | settle 0.803 mV at ss_cold_caphigh, fast, and settle_standby (first row after 28.5 ms of standby) 0.544 mV at ss_cold, fast, core extracted |
| signoff/corner.toml | DRC (both decks), LVS, width  | swing of each column 313.9 mV at ff_hot, slow, with its neighbour at the other extreme, corner extracted with its two row drivers, and the two columns 100 um wide |
| signoff/hot.toml    | rows of its own               | at ss, 85 C, resistors and capacitors high, exactly 1 uA drawn from iref, each at most 1 mV, pixel, row driver and core extracted: settle_step, a 6 fF row after a 16 fF row against the same rows with every interval doubled, 0.207 mV at 1.62 V, fast; settle_run, the first row after run at 1.98 V, 0.598 mV fast and 0.158 mV slow; settle_standby, the first row after 28.5 ms of standby at 1.98 V, 0.574 mV fast and 0.042 mV slow |
| signoff/fast_hot.toml | a row of its own            | at ff_hot_caplow with exactly 1 uA drawn from iref, pixel, row driver and core extracted: settle_rise, a 16 fF row after a 6 fF row against the same rows with every interval doubled, in fast rows, 0.437 mV against 1 mV |
| signoff/rowdrv.toml | DRC (both decks), LVS, faults | swing 342.2 mV at ff_hot, slow, row driver extracted and every other block as schematic |

The function rows run the whole column with its sequencer in ngspice through
d_cosim, over three rows at 16, 11 and 6 fF. The settling figure is the worst
of three errors in every row: the output when the read window opens against
its end, a row against the same row with every interval doubled, and the first
row after run and after a mode change against a settled row. The first row
after run follows a wake from standby, and the settle_standby row of
signoff/core.toml takes the first row after a full 28.5 ms standby against
the last row before it. ngspice has no
periodic noise analysis, so the noise figure is an estimate from .noise with
the CDS transfer and the clamp and hold kT/C added. The stability bench breaks
the loop of the extracted open-loop amplifier, biased by the schematic's
column bias. The model row compares the real-number model, whose figures
come from block runs at the same corner, with the transistor column at 16 and
6 fF in both modes. The logic rows run the 240-row readout logic around the
model in Icarus, and the flow rows take it through the kit's stock OpenROAD
flow.

Seven planted faults, each a patch in tests/faults/, are caught by `signoff
run`, as listed below. The follower fault's figures are from `signoff sim
signoff/column.toml model --corner tt` on a copy of commit e7ee3c3 with the
patch applied, with the pixel and core extracted.

| Fault                | Slip                                                   | Caught by |
|----------------------|--------------------------------------------------------|-----------|
| hold_to_vdd          | CH returned to VDD in the netlist and the layout       | supply_step row, signoff/column.toml |
| follower_regular_vt  | follower drawn and netlisted as a regular-threshold PMOS, which moves the model's follower shift from 0.50 to 1.10 V at tt | swing row, signoff/column.toml |
| late_clamp           | clamp released two clocks after the pulse's edge       | logic_bench row, signoff/column.toml |
| well_on_vr           | follower's well tied to VR in the layout               | LVS, signoff/pixel.toml |
| cc_to_fold_bias      | Cc's top plate on the buffer's fold bias line, which follows VDD, in the netlist and the layout | psrr_high row, signoff/column.toml |
| bypass_to_vss        | the filter bypass switch returned to the vss channel instead of the iref channel, in the netlist and the layout | current_standby row, signoff/column.toml |
| va_vb_swapped        | the row driver's VA and VB stages run up to each other's output height, while the va and vb ports stay where the pixel takes them | LVS, signoff/rowdrv.toml |

Every item not yet met or built stands in signoff/pending with its reason,
and `signoff run` prints it. The only row there is the out-of-range record's
row after an open bolometer (R46 of doc/design_review.rst), which no
configuration of `make test` runs.

The crossings of process, supply and temperature and the shorted and open
bolometers were run once, outside the sign-off, and are recorded in
doc/crossings.rst and doc/out_of_range.rst with the commands that made them.
`make crossings` was run on the clone of run Y after it had taken commit
1cb0658, which changes the Makefile alone, and every row held. The buffer's
range error read 0.752 mV against the record's own 1 mV at ff, 85 C, 1.62 V,
and the 16 fF row after a 6 fF row of signoff/fast_hot.toml 0.457 and
0.477 mV at ff and ss, 85 C, 1.62 V, with resistors and capacitors low. The
out-of-range record in doc/out_of_range.rst is still that of the first
buffer. `make out_of_range` on a clean clone of commit d7df2b4 read the row
after an open bolometer 1.358 mV off at ss_cold in a fast row, and the row
after a shorted one 0.281 mV off, with the pixel and core extracted; since
the open row missed, the make target stopped before it wrote a new record,
and the miss stands in signoff/pending.
doc/design_review.rst holds the review's findings with their tests, and
doc/failures.rst every design failure met, with its cause and fix.

## 4. Use

The commands below run as root from the top of the repository and install
what they need on a fresh machine.

| Command             | What it does |
|---------------------|--------------|
| `make test`         | What CI runs: builds the sequencer, the layouts and the pixel's netlist, runs the tests of the project's own measurement code and then `signoff run` on every configuration in signoff/ (column, core, corner, hot, pixel and rowdrv) |
| `make layout`       | Runs the layout scripts into build/layout/ (pixel, row driver, column core, the core's open-loop amplifier, the two columns and the array corner) |
| `make extract`      | Extracts the pixel and writes the netlist with device multipliers that the sign-offs simulate |
| `make sim`          | Runs the whole column with its sequencer over three rows (16, 11 and 6 fF) at the typical corner in both modes on the schematic, prints each row's output and writes doc/frame_row.png |
| `make modeflip`     | Flips the mode pin between the samples of one row (schematic) and prints the change of that row's output |
| `make crossings`    | Runs each block's shortest bench at the crossings and writes doc/crossings.rst |
| `make out_of_range` | Runs a shorted and an open bolometer at the locked corners and writes doc/out_of_range.rst |
| `make pictures`     | Redraws doc/pixel_layout.png, doc/rowdrv_layout.png, doc/core_layout.png and doc/corner_layout.png |
| `make transfer`     | Runs the transistor column at ten bolometer values from 0 to 30 fF and the model over the same range at tt, and writes doc/transfer.rst and doc/transfer.png |
| `make noise_spectrum` | Runs the noise bench at tt and draws doc/noise_spectrum.png |
| `make ripple`       | Runs the supply ripple bench at tt and draws doc/ripple.png against the first buffer's figures |
| `make results`      | Runs every row's bench at every corner on the extracted and the schematic netlists and writes doc/results.rst, the datasheet's results |
| `make datasheet`    | Makes the three above |
| `make cost`         | Prints the runs and CPU seconds of every bench of the last `make test` from its run folders (doc/cost.rst) |

The project needs these tools of the machine, which no package brings:
`signoff` (the sign-off command), ngspice 45 with its d_cosim and Icarus
interface (ivlng), Icarus Verilog, Magic, Netgen, KLayout, the sky130A PDK
under $PDK_ROOT, and OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD and
a Yosys that has read_slang built in. Only a last line of `SIGNOFF PASS` from `signoff` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending with its reason.

## 5. Repository

| Folder  | Contents |
|---------|----------|
| cir/    | Hand-written SPICE subcircuits, one block a file |
| layout/ | Magic Tcl layout scripts, one block a file, and the netlist step of `make extract` |
| rtl/    | Sequencer, row decoder, their top and the d_cosim wrapper |
| model/  | Real-number model of the column and its sweep testbench |
| tb/     | Logic testbench around the model and the reset test |
| flow/   | Stock OpenROAD flow settings and timing script of the readout logic |
| bench/  | ngspice testbenches, the noise, model and logic commands, the plot and record scripts and the configurations of the one-off runs |
| signoff/| Sign-off configurations, the locked limits and the pending list |
| tests/  | Tests of the project's own measurement code with their cases, and the planted faults |
| doc/    | Design review, design failures, run records and plots |
