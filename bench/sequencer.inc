* ============================================================================
* sequencer.inc  Sequencer through d_cosim, bridged to analog nodes
* ============================================================================
* The including deck defines the parameter vdd and drives the analog nodes
* clk, rst_n, fast_pin and run. The sign-off tool resolves $ROOT. By hand, run
* from a folder that holds a link named $root to the project root, because
* ngspice lowers the case of the path.

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* One threshold at vdd/2, because a band between in_low and in_high reads as
* X and would give the clock two rising edges.
.model seq_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
+                         rise_delay=2n fall_delay=2n
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                         t_rise=2n t_fall=2n

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
aseq_in  [clk rst_n fast_pin run]
+        [seq_d_clk seq_d_rst_n seq_d_fast seq_d_run] seq_in

* ----------------------------------------------------------------------------
* Sequencer and row gating
* ----------------------------------------------------------------------------
aseq     [seq_d_clk seq_d_rst_n seq_d_fast seq_d_run]
+        [seq_d_rst0   seq_d_rst1   seq_d_rst2
+         seq_d_sel0   seq_d_sel1   seq_d_sel2
+         seq_d_pulse0 seq_d_pulse1 seq_d_pulse2
+         seq_d_clamp  seq_d_hold   seq_d_read   seq_d_row_fast
+         seq_d_standby seq_d_bypass] seq_vvp

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
aseq_out [seq_d_rst0   seq_d_rst1   seq_d_rst2
+         seq_d_sel0   seq_d_sel1   seq_d_sel2
+         seq_d_pulse0 seq_d_pulse1 seq_d_pulse2
+         seq_d_clamp  seq_d_hold   seq_d_read   seq_d_row_fast
+         seq_d_standby seq_d_bypass]
+        [seq_a_rst0   seq_a_rst1   seq_a_rst2
+         seq_a_sel0   seq_a_sel1   seq_a_sel2
+         seq_a_pulse0 seq_a_pulse1 seq_a_pulse2
+         seq_a_clamp  seq_a_hold   seq_a_read   seq_a_row_fast
+         seq_a_standby seq_a_bypass] seq_out

* Driver output resistance
rseq_rst0     seq_a_rst0     seq_rst0     1k
rseq_rst1     seq_a_rst1     seq_rst1     1k
rseq_rst2     seq_a_rst2     seq_rst2     1k
rseq_sel0     seq_a_sel0     seq_sel0     1k
rseq_sel1     seq_a_sel1     seq_sel1     1k
rseq_sel2     seq_a_sel2     seq_sel2     1k
rseq_pulse0   seq_a_pulse0   seq_pulse0   1k
rseq_pulse1   seq_a_pulse1   seq_pulse1   1k
rseq_pulse2   seq_a_pulse2   seq_pulse2   1k
rseq_clamp    seq_a_clamp    seq_clamp    1k
rseq_hold     seq_a_hold     seq_hold     1k
rseq_read     seq_a_read     seq_read     1k
rseq_row_fast seq_a_row_fast seq_row_fast 1k
rseq_standby  seq_a_standby  seq_standby  1k
rseq_bypass   seq_a_bypass   seq_bypass   1k
