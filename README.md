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
and the output is VC minus the signal.

## 1. Block Diagram

The signal path of one column is shown below.

```
  VA --||-- CS (bolometer)               vpulse rail
  VB --||-- CR 16 fF MIM          rowdrv (VA, VB, rst, sel)
            |
  VR --MRST-- G --MP (pfet lvt, well on source)-- col --+-- colbias (cascoded PMOS source, fast/slow)
                   |                                     |   239 unselected pixels, 1.5 pF wire
                 MSEL (in MP's drain)                  CCL 2 pF
                   |                                     |
                  vss                  VC --clamp T-- X --hold T-- H -- CH 0.5 pF
                                                                   |
                                         buffer (NMOS-input Miller, unity gain) -- out (200 fF)
  sequencer.sv (d_cosim) -- rst, sel, pulse, clamp, hold, row, row_fast
```

The blocks and their files are listed below.

| Block     | File                | Ports                                               |
|-----------|---------------------|-----------------------------------------------------|
| pixel     | cir/pixel.spice     | col bol va vb rst sel vr vss                        |
| rowdrv    | cir/rowdrv.spice    | rst_in sel_in pulse_in rst sel va vb vdd vpulse vss |
| colbias   | cir/colbias.spice   | iref fast col nbias vdd vss                         |
| cds       | cir/cds.spice       | col h out vc clamp hold vdd vss                     |
| buffer    | cir/buffer.spice    | inp out nbias vdd vss                               |
| column    | cir/column.spice    | col out vc iref fast clamp hold vdd vss             |
| sequencer | rtl/sequencer.sv    | clk rst_n fast run, row[7:0] rst sel pulse clamp hold row_fast |

## 2. Results

Every row of the specification is judged by `signoff run signoff/column.toml`,
the sign-off of `make test`. The figures below come from that run on a clean
clone of this commit. They are schematic simulations, with junction areas and
estimated wire and row-line loads, and the worst value over the corners and
modes that each row names is given. No layout is drawn yet.

| Row           | Limit          | Worst figure | Where              | Status |
|---------------|----------------|--------------|--------------------|--------|
| function_tt   | at least 250 mV | 387.6 mV    | tt, fast           | met |
| function      | at least 250 mV | 344.8 mV    | ff_hot, slow       | met |
| swing         | at least 250 mV | 345.1 mV    | ff_hot, slow       | met |
| settle        | at most 1 mV   | 0.41 mV      | ss_cold, fast      | met |
| supply_step   | at most 3 mV   | 1.53 mV      | ff_hot, fast       | met |
| offset        | at most 5 mV (sigma) | 2.29 mV | tt, 30 mismatch samples | met |
| noise         | at most 250 uV | 158.8 uV     | tt, fast (estimate from .noise) | met |
| noise_stretch | at most 150 uV | 158.8 uV     | tt, fast           | missed (stretch, gates nothing) |
| current_fast  | at most 40 uA  | 24.7 uA      | tt                 | met |
| current_slow  | at most 20 uA  | 17.7 uA      | tt                 | met |
| stability     | at least 60 deg | 69.6 deg    | ff_hot             | met |
| model         | at most 3 %    | none         |                    | pending, model not built |
| logic_bench, logic_reset | 0   | none         |                    | pending, not built |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | none |     | pending, flow not run |

The function rows run the whole column with its sequencer in ngspice through
d_cosim, over three rows at 16, 11 and 6 fF. ngspice has no periodic noise
analysis, so the noise figure is an estimate from .noise with the CDS transfer
and the clamp and hold kT/C added. Every item not yet met or built is listed
in signoff/pending with its reason, and `signoff run` prints it.

## 3. Use

Two commands do the whole set-up and the main jobs on a fresh machine, run as
root from the top of the repository.

| Command         | What it does |
|-----------------|--------------|
| `make sim`      | Runs the whole column with its sequencer over three rows (16, 11 and 6 fF) at the typical corner in both modes, prints each row's output and writes doc/frame_row.png |
| `make test`     | What CI runs: builds the sequencer, runs the tests of the project's own measurement code and then `signoff run signoff/column.toml` |
| `make modeflip` | Flips the mode pin between the samples of one row and prints the change of that row's output |

The project needs these tools of the machine, which no package brings:
`signoff` (the sign-off command), ngspice 45 with its d_cosim and Icarus
interface (ivlng), Icarus Verilog and the sky130A PDK under $PDK_ROOT. Only a
last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in signoff/pending with its reason.

## 4. Repository

| Folder  | Contents |
|---------|----------|
| cir/    | Hand-written SPICE subcircuits, one block a file |
| rtl/    | Sequencer, row gating and its d_cosim wrapper |
| bench/  | ngspice testbenches and the noise command |
| signoff/| Sign-off configuration, the locked limits and the pending list |
| tests/  | Tests of the project's own measurement code, with their cases |
| doc/    | Design review, design failures and plots |
