Sequencer phase times through d_cosim
* ============================================================================
* phases.spice  Sequencer phase times over three rows
* ============================================================================
* Run by hand after make rtl, from build/seq with a link named $root to the
* project root (ngspice -b ../../bench/phases.spice). The deck must not hold a
* run command, because a second analysis in the same process finds the
* co-simulation without ports.

.param vdd=1.8 fast=1
.param row_time={fast ? 20u : 40u}
.param scale={fast ? 1 : 2}
.param row0={21.0u}
.param row1={row0 + row_time - 0.1u}

.include sequencer.inc

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Clock edges sit at multiples of 200 ns, away from the reset release.
vclk  clk_source   0 pulse(0 {vdd} 0 5n 5n 95n 200n)
vrstn rstn_source  0 pwl(0 0 0.5u 0 0.505u {vdd})
vfast fast_source  0 {fast*vdd}
vrun  run_source   0 {vdd}

rclk  clk_source   clk      1k
rrstn rstn_source  rst_n    1k
rfast fast_source  fast_pin 1k
rrun  run_source   run      1k

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Gate and wire estimate
cload_rst0     seq_rst0     0 50f
cload_rst1     seq_rst1     0 50f
cload_rst2     seq_rst2     0 50f
cload_sel0     seq_sel0     0 50f
cload_sel1     seq_sel1     0 50f
cload_sel2     seq_sel2     0 50f
cload_pulse0   seq_pulse0   0 50f
cload_pulse1   seq_pulse1   0 50f
cload_pulse2   seq_pulse2   0 50f
cload_clamp    seq_clamp    0 50f
cload_hold     seq_hold     0 50f
cload_row_fast seq_row_fast 0 50f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 1n {row0 + 3*row_time}
.save v(seq_sel1) v(seq_sel2) v(seq_rst1) v(seq_rst2) v(seq_pulse1)
+     v(seq_clamp) v(seq_hold) v(seq_row_fast)

* Row 1 events against the rise of its select
.meas tran row1_start when v(seq_sel1)={vdd/2}   rise=1
.meas tran row2_start when v(seq_sel2)={vdd/2}   rise=1
.meas tran rst1_fall  when v(seq_rst1)={vdd/2}   fall=1 td={row1}
.meas tran clamp_fall when v(seq_clamp)={vdd/2}  fall=1 td={row1}
.meas tran pulse_rise when v(seq_pulse1)={vdd/2} rise=1 td={row1}
.meas tran hold_fall  when v(seq_hold)={vdd/2}   fall=1 td={row1}
.meas tran rst1_rise  when v(seq_rst1)={vdd/2}   rise=1 td={row1}
.meas tran sel1_fall  when v(seq_sel1)={vdd/2}   fall=1 td={row1}

.meas tran row_us        param='(row2_start - row1_start)*1e6'
.meas tran rst_fall_us   param='(rst1_fall  - row1_start)*1e6'
.meas tran clamp_open_us param='(clamp_fall - row1_start)*1e6'
.meas tran pulse_rise_us param='(pulse_rise - row1_start)*1e6'
.meas tran hold_open_us  param='(hold_fall  - row1_start)*1e6'
.meas tran rst_rise_us   param='(rst1_rise  - row1_start)*1e6'
.meas tran sel_fall_us   param='(sel1_fall  - row1_start)*1e6'

* Rows 1 and 2 keep their reset on through row 0
.meas tran rst1_low_v min  v(seq_rst1)     from={row0} to={row0 + scale*19u}
.meas tran rst2_low_v min  v(seq_rst2)     from={row0} to={row0 + scale*19u}
.meas tran rst_held   param='min(rst1_low_v, rst2_low_v) > 0.9*vdd'
.meas tran row_fast_v find v(seq_row_fast) at={row1 + 10u}

.control
set num_threads=1
shell tclsh $ROOT/bench/cputime.tcl
.endc

.end
