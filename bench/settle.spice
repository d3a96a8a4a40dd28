Column output settling over a run start, mode changes and doubled intervals
* ============================================================================
* settle.spice  Output settling in the read window, three errors
* ============================================================================
.include frame_tb.inc
.param cs0=6f cs1=6f cs2=6f

* ----------------------------------------------------------------------------
* Row plan
* ----------------------------------------------------------------------------
* The column sleeps from reset, and run rises 4 us later, so row 0 is the
* first row after a wake. Rows 0 to 3 run in the selected mode, row 4 in the
* same mode with the clock period doubled, row 5 in the other mode and row 6
* in the selected one again. Row 0 starts two clock edges and the wake after
* run rises. The mode pin moves in the middle of rows 4 and 5, because the
* sequencer takes it only at a row's start.
.param runedge=20
.param trun={(runedge - 0.5)*200n}
.param rowclocks={fast > 0.5 ? 100 : 200}
.param otherclocks={fast > 0.5 ? 200 : 100}
.param edges={runedge + 2 + wake/200n + 4*rowclocks}
.param tlong={edges*200n}
.param tshort={tlong + rowclocks*400n}
.param tflip={tlong + rowclocks*200n}
.param tback={tshort + otherclocks*100n}
.param tend={tshort + (otherclocks + rowclocks)*200n + 0.2u}

* ----------------------------------------------------------------------------
* Clock and mode pin
* ----------------------------------------------------------------------------
* The figures hang on each phase's exact time, so the clock keeps its pulse
* edges, which a sine would move by up to a step (0.037 mV at ss_cold). It
* stops from the fifth edge to ten edges before run, where the sequencer
* holds standby with static outputs, and then runs at 5 MHz, at half rate
* from tlong to tshort, and again at 5 MHz.
.param resume={runedge - 10}
vclk0 clksrc clka  pulse(0 {vdd} 0 5n 5n 95n 200n 5)
vclka clka   clkb  pulse(0 {vdd} {resume*200n} 5n 5n 95n 200n {edges - resume})
vclkb clkb   clkc  pulse(0 {vdd} {tlong} 5n 5n 195n 400n {rowclocks})
vclkc clkc   0     pulse(0 {vdd} {tshort} 5n 5n 95n 200n)
vfast fastsrc 0 pwl(0 {fast*vdd} {tflip} {fast*vdd} {tflip+5n} {(1-fast)*vdd}
+                   {tback} {(1-fast)*vdd} {tback+5n} {fast*vdd})

* Every error is a difference of two rows' read values, whose time points
* differ, and a largest step of 20 or 40 ns moved them by up to 0.013 and
* 0.020 mV at ss_cold and ff_hot_caplow, where 10 ns moved them by 0.003 mV.
.tran 5n {tend} 0 10n

* ----------------------------------------------------------------------------
* Errors
* ----------------------------------------------------------------------------
* All three pixels sit at 6 fF, so every row should give the same output. Row
* 3 is the reference, read with its bias settled. Row 0 is the first after
* run, and row 6 the first after a change back to the selected mode.
.control
save v(out) v(seq_read)
run
let worst_open = 0
let row = 1
while row <= 7
  meas tran open when v(seq_read)=0.9 rise=$&row
  meas tran close when v(seq_read)=0.9 fall=$&row
  let late = close - 20n
  meas tran out_open find v(out) at=$&open
  meas tran out_close find v(out) at=$&late
  let error = abs(out_open - out_close)
  if error > worst_open
    let worst_open = error
  end
  if row = 1
    let first_row = out_close
  end
  if row = 4
    let settled_row = out_close
  end
  if row = 5
    let doubled_row = out_close
  end
  if row = 7
    let changed_row = out_close
  end
  let row = row + 1
end
meas tran long_open when v(seq_read)=0.9 rise=5
meas tran long_close when v(seq_read)=0.9 fall=5
let long_us = (long_close - long_open) * 1e6
let error_open_mv = worst_open * 1000
let error_doubled_mv = abs(settled_row - doubled_row) * 1000
let error_run_mv = abs(first_row - settled_row) * 1000
let error_mode_mv = abs(changed_row - settled_row) * 1000
let error_mv = max(max(error_open_mv, error_doubled_mv), max(error_run_mv, error_mode_mv))
print long_us
print error_open_mv error_doubled_mv error_run_mv error_mode_mv
print error_mv
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
