Column output settling after the largest step, against doubled intervals
* ============================================================================
* settle_step.spice  Rows after the largest steps, against doubled intervals
* ============================================================================
.include frame_tb.inc
.param cs0=6f cs1=16f cs2=6f

* ----------------------------------------------------------------------------
* Row plan
* ----------------------------------------------------------------------------
* Run rises as in settle.spice, and the rows read the pixels at 6, 16 and
* 6 fF in turn. Rows 0 to 2 run at 5 MHz, and rows 3 to 5 read the same
* pixels with the clock at half rate, so every interval is doubled. Rows 2
* and 5 are the 6 fF row after the 16 fF row, whose output falls the whole
* signal step between the pulse and the hold, and rows 1 and 4 the 16 fF row
* after a 6 fF row, whose output rises that step at the row's start.
.param runedge=20
.param trun={(runedge - 0.5)*200n}
.param rowclocks={fast > 0.5 ? 100 : 200}
.param edges={runedge + 2 + wake/200n + 3*rowclocks}
.param tlong={edges*200n}
.param tend={tlong + 3*rowclocks*400n}

* The clock stops from the fifth edge to ten edges before run, as in
* settle.spice, and runs at 5 MHz until tlong and at 2.5 MHz after it.
.param resume={runedge - 10}
vclk0 clksrc clka  pulse(0 {vdd} 0 5n 5n 95n 200n 5)
vclka clka   clkb  pulse(0 {vdd} {resume*200n} 5n 5n 95n 200n {edges - resume})
vclkb clkb   0     pulse(0 {vdd} {tlong} 5n 5n 195n 400n)
vfast fastsrc 0 {fast*vdd}

* The same time steps as settle.spice, whose errors are also differences of
* two rows' values at unlike time points.
.tran 5n {tend} 0 10n

* ----------------------------------------------------------------------------
* Errors
* ----------------------------------------------------------------------------
* Each row is read at the opening of the read window, at its quarters and
* 20 ns before its end, against the same row with every interval doubled, so
* a drift in the window counts as well as a level. An error is the largest
* difference at equal fractions of the window. The second read window is row
* 1's, the 16 fF row after a 6 fF row, and the third is row 2's.
.control
save v(out) v(seq_read)
run
let window = 2
while window <= 3
  let twin = window + 3
  meas tran open_a when v(seq_read)=0.9 rise=$&window
  meas tran close_a when v(seq_read)=0.9 fall=$&window
  meas tran open_b when v(seq_read)=0.9 rise=$&twin
  meas tran close_b when v(seq_read)=0.9 fall=$&twin
  let worst = 0
  let quarter = 0
  while quarter <= 4
    let at_a = open_a + quarter * (close_a - 20n - open_a) / 4
    let at_b = open_b + quarter * (close_b - 20n - open_b) / 4
    meas tran out_a find v(out) at=$&at_a
    meas tran out_b find v(out) at=$&at_b
    if quarter = 0
      let first_a = out_a
    end
    let error = abs(out_a - out_b)
    if error > worst
      let worst = error
    end
    let quarter = quarter + 1
  end
  if window = 2
    let error_16f_mv = worst * 1000
  end
  if window = 3
    let window_us = (close_a - open_a) * 1e6
    let drift_mv = abs(out_a - first_a) * 1000
    let error_mv = worst * 1000
  end
  let window = window + 1
end
print window_us drift_mv
print error_mv error_16f_mv
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
