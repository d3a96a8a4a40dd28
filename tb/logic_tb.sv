// ============================================================================
// logic_tb.sv  Readout timing, standby, wake and column model output
// ============================================================================
`timescale 1ns / 1ps

module logic_tb;

    localparam int ROWS       = 240;
    localparam int ROW_CLOCKS = 100;

    // ------------------------------------------------------------------------
    // Phase table, clocks of a fast row
    // ------------------------------------------------------------------------
    localparam int RESET_OPEN = 5;
    localparam int CLAMP_OPEN = 10;
    localparam int PULSE_ON   = 11;
    localparam int HOLD_OPEN  = 24;
    localparam int READ_ON    = 30;
    localparam int READ_OFF   = 95;

    // ------------------------------------------------------------------------
    // Wake, clocks from the fall of standby
    // ------------------------------------------------------------------------
    localparam int WAKE_TIME   = 100;    // to the first row's start
    localparam int BYPASS_TIME = 40;     // to the fall of bypass

    // A pin that changes in clock k is acted on at edge k + 3, after the two
    // synchroniser flops, so a fall in the last two clocks of a wake comes
    // too late to stop its row.
    localparam int PIN_DELAY  = 3;
    localparam int LATE_FALLS = PIN_DELAY - 1;

    // The bench and the model evaluate the same chain in double precision, so
    // they can differ by rounding alone, far below a microvolt. A timing slip
    // drops or repeats a whole step of the chain, which is millivolts, so
    // 0.1 mV separates the two with room on both sides.
    localparam real TOLERANCE = 1e-4;

    // Clock held still in standby, 28.5 ms in periods of 200 ns
    localparam int STOP_CLOCKS  = 142500;
    localparam int STOP_SAMPLES = 57;

    // Rows of the run, counted from the first row after reset: two frames
    // and their tail, a row after the clock stop, three rows around the
    // wake's mode sampling, and the rows of the wake trials
    localparam int FAST_ROWS  = ROWS + 3 + 1 + 1 + WAKE_TIME + LATE_FALLS;
    localparam int SLOW_ROWS  = ROWS + 3 + 2 + WAKE_TIME + LATE_FALLS;
    localparam int RUN_ROWS   = FAST_ROWS + SLOW_ROWS;
    localparam int WRAPS      = RUN_ROWS / ROWS;
    localparam int RUN_CLOCKS = 200000;

    // ------------------------------------------------------------------------
    // Readout and model
    // ------------------------------------------------------------------------
    logic            clk   = 1'b0;
    logic            rst_n = 1'b0;
    logic            fast  = 1'b1;
    logic            run   = 1'b0;
    logic [7:0]      row;
    logic [ROWS-1:0] row_rst;
    logic [ROWS-1:0] row_sel;
    logic [ROWS-1:0] row_pulse;
    logic            clamp;
    logic            hold;
    logic            read;
    logic            row_fast;
    logic            standby;
    logic            bypass;
    real             out;

    // 5 MHz, held low while stopped
    bit              clock_stopped = 1'b0;

    always #100 clk = !clk && !clock_stopped;

    readout #(.ROWS(ROWS)) readout (.*);

    column_model #(.ROWS(ROWS)) model (.*);

    // ------------------------------------------------------------------------
    // Failures
    // ------------------------------------------------------------------------
    typedef enum int {PHASE, WINDOW, RESET, SELECT, MODE, WRAP, RUN, OUTPUT, EDGE,
                      STANDBY, BYPASS, WAKE, SILENT, STOP, CHECKS} check_t;

    string check_names [0:CHECKS-1] = '{
        "phase", "window", "reset", "select", "mode", "wrap", "run", "output", "edge",
        "standby", "bypass", "wake", "silent", "stop"};
    int    check_failures [0:CHECKS-1];
    int    failures = 0;

    task automatic fail(check_t check, string what, int at_row, int at_clock, string state);
        $display("FAIL %s: %s (row %0d, clock %0d, %s)", check_names[check], what, at_row, at_clock, state);
        check_failures[check]++;
        failures++;
    endtask

    // A condition that lasts is reported at its first clock in each row,
    // standby spell or wake.
    bit [31:0] reported = '0;

    task automatic fail_once(int key, check_t check, string what, int at_row, int at_clock, string state);
        if (!reported[key]) begin
            reported[key] = 1'b1;
            fail(check, what, at_row, at_clock, state);
        end
    endtask

    // ------------------------------------------------------------------------
    // Expected output
    // ------------------------------------------------------------------------
    function automatic real at_least(real level, real floor);
        return level < floor ? floor : level;
    endfunction

    // The chain is worked out in one pass from the figures that the model
    // loaded, and its follower table, so that any slip in the model's edge
    // handling shows as a difference.
    function automatic real expected_out(real cs);
        real total, released, pulsed, x, h, level;

        // gate after the release and after the pulse
        total    = cs + model.cr + model.cg;
        released = at_least(model.vr - model.release_charge / total, model.gate_floor);
        pulsed   = at_least(released - model.vpulse * (model.cr - cs) / total, model.gate_floor);

        // clamped difference, hold and buffer
        x     = model.vc + model.clamp_step
                + model.ccl / (model.ccl + model.ch + model.cx) * (model.follower(pulsed) - model.follower(released));
        h     = x + model.hold_step + model.hold_slope * (x - model.vc);
        level = model.vc + model.buffer_offset + model.buffer_gain * (h - model.vc);
        if (level < model.out_low)
            return model.out_low;
        if (level > model.out_high)
            return model.out_high;
        return level;
    endfunction

    // ------------------------------------------------------------------------
    // Bolometers
    // ------------------------------------------------------------------------
    // The spread visits 6 to 16 fF in a scrambled order, and two rows each
    // stand for an open (0) and a shorted (30 fF) bolometer.
    function automatic real bolometer(int index);
        case (index)
            17, 131: return 0.0;
            64, 203: return 30e-15;
            default: return 6e-15 + 10e-15 * ((index * 97) % ROWS) / (ROWS - 1);
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Tracker state
    // ------------------------------------------------------------------------
    localparam int LINES = 5;
    localparam int MOVES = 4;

    string line_names [0:LINES-1] = '{"reset", "clamp", "pulse", "hold", "read window"};
    string line_opens [0:LINES-1] = '{"opens", "opens", "rises", "opens", "opens"};

    // Expected moves of each line in a fast row, the hold closing on the
    // row's last edge together with the select's move
    int    table_first  [0:LINES-1] = '{RESET_OPEN, CLAMP_OPEN, PULSE_ON, HOLD_OPEN, READ_ON};
    int    table_second [0:LINES-1] = '{READ_OFF, READ_OFF, READ_OFF, ROW_CLOCKS, READ_OFF};

    int    clock_index  = 0;
    bit    running      = 1'b0;
    bit    waking       = 1'b0;
    int    current_row  = 0;
    int    row_start    = 0;
    int    wake_start   = 0;
    int    offset       = 0;
    bit    row_mode     = 1'b1;
    int    scale        = 1;
    int    idle_start   = 0;
    int    rows_started = 0;
    int    rows_done    = 0;
    int    fast_rows    = 0;
    int    slow_rows    = 0;
    int    flip_rows    = 0;
    int    wraps        = 0;
    int    outputs_read = 0;
    bit    overrun      = 1'b0;
    bit    after_wake   = 1'b0;
    bit    flipped      = 1'b0;
    bit    after_flip   = 1'b0;
    bit    finished     = 1'b0;

    // pins through the sequencer's two synchroniser flops
    bit    run_meta, run_sync, fast_meta, fast_sync;
    bit    run_used, fast_used, fast_last;

    // lines after the previous edge
    logic [ROWS-1:0] last_rst, last_sel, last_pulse;
    logic            last_clamp, last_hold, last_read, last_standby, last_bypass;

    int    moves      [0:LINES-1][0:MOVES-1];
    int    move_count [0:LINES-1];
    int    windows;
    real   sample;
    real   largest_error = 0.0;

    function automatic string mode_name(bit mode);
        return mode ? "fast" : "slow";
    endfunction

    function automatic string state_name();
        if (running)
            return mode_name(row_mode);
        return waking ? "wake" : "standby";
    endfunction

    // clocks into the row, the wake or the standby spell
    function automatic int state_offset();
        if (running)
            return clock_index - row_start;
        return clock_index - (waking ? wake_start : idle_start);
    endfunction

    function automatic logic [ROWS-1:0] line_of(int index);
        return ROWS'(1) << index;
    endfunction

    function automatic int selected();
        for (int i = 0; i < ROWS; i++)
            if (row_sel[i] === 1'b1)
                return i;
        return -1;
    endfunction

    // Failures in the rows around a mode flip, a wake or a run edge are
    // counted with those checks.
    function automatic check_t row_check(check_t check);
        if (flipped || after_flip)
            return MODE;
        if (after_wake)
            return WAKE;
        if (!run_used)
            return RUN;
        return check;
    endfunction

    function automatic check_t idle_check();
        return waking ? WAKE : RUN;
    endfunction

    // ------------------------------------------------------------------------
    // Standby and wake counts
    // ------------------------------------------------------------------------
    int    standby_after_row  = 0;
    int    standby_after_wake = 0;
    int    wakes              = 0;
    int    wake_rows          = 0;
    int    wake_rows_read     = 0;
    int    silent_edges       = 0;

    // Wake lengths measured from the lines alone: the row's start, standby's
    // rise at a wake that ends without a row, and bypass's fall
    localparam int ROW_START = 0;
    localparam int RETURN    = 1;
    localparam int BYPASSED  = 2;

    string length_names [0:2] = '{"the row starts", "standby rises again", "bypass falls"};
    int    measured     [0:2] = '{0, 0, 0};
    int    shortest     [0:2];
    int    longest      [0:2];
    int    standby_fell       = -1;      // -1 once its wake is measured

    // clocks of a row or a wake at which run was moved, by mode
    bit [2*ROW_CLOCKS-1:0] row_toggled  [0:1];
    bit [WAKE_TIME-1:0]    wake_toggled [0:1];
    bit [WAKE_TIME-1:0]    wake_fell    [0:1];

    task automatic measure(int which, int length, int expected);
        if (measured[which] == 0 || length < shortest[which])
            shortest[which] = length;
        if (measured[which] == 0 || length > longest[which])
            longest[which] = length;
        measured[which]++;
        if (length != expected)
            fail(WAKE, $sformatf("%s %0d clocks after standby fell, expected %0d", length_names[which],
                                 length, expected),
                 current_row, offset, state_name());
    endtask

    // ------------------------------------------------------------------------
    // Row start and row end
    // ------------------------------------------------------------------------
    task automatic start_row(bit from_wake);
        running    = 1'b1;
        row_start  = clock_index;
        offset     = 0;
        row_mode   = fast_used;
        scale      = fast_used ? 1 : 2;
        overrun    = 1'b0;
        after_wake = from_wake;
        after_flip = flipped;
        flipped    = 1'b0;
        windows    = 0;
        reported   = '0;
        for (int i = 0; i < LINES; i++)
            move_count[i] = 0;
        rows_started++;
        if (from_wake)
            wake_rows++;
    endtask

    task automatic enter_standby(bit from_row);
        idle_start = clock_index;
        reported   = '0;
        if (from_row)
            standby_after_row++;
        else
            standby_after_wake++;
    endtask

    task automatic start_wake();
        waking     = 1'b1;
        wake_start = clock_index;
        reported   = '0;
        wakes++;
    endtask

    function automatic string moves_text(int line);
        string text;
        int    shown;
        if (move_count[line] == 0)
            return "never moves";
        if (move_count[line] == 1)
            return $sformatf("moves at clock %0d alone", moves[line][0]);
        shown = move_count[line] < MOVES ? move_count[line] : MOVES;
        text  = $sformatf("moves at clocks %0d", moves[line][0]);
        for (int i = 1; i < shown - 1; i++)
            text = $sformatf("%s, %0d", text, moves[line][i]);
        text = $sformatf("%s and %0d", text, moves[line][shown - 1]);
        if (move_count[line] > MOVES)
            text = $sformatf("%s, then %0d more times", text, move_count[line] - MOVES);
        return text;
    endfunction

    task automatic end_row(int length);
        string state;
        int    first [0:LINES-1];
        int    second;
        int    close;

        state = mode_name(row_mode);

        // each line against the phase table
        for (int i = 0; i < LINES; i++) begin
            first[i] = move_count[i] > 0 ? moves[i][0] : -1;
            second   = move_count[i] > 1 ? moves[i][1] : -1;
            if (move_count[i] != 2 || first[i] != scale * table_first[i] || second != scale * table_second[i])
                fail(row_check(i == 4 ? WINDOW : PHASE),
                     $sformatf("%s %s, expected at clocks %0d and %0d", line_names[i], moves_text(i),
                               scale * table_first[i], scale * table_second[i]),
                     current_row, first[i] < 0 ? scale * table_first[i] : first[i], state);
        end
        if (length != scale * ROW_CLOCKS)
            fail(row_check(PHASE), $sformatf("row lasts %0d clocks, expected %0d", length, scale * ROW_CLOCKS),
                 current_row, length, state);

        // opening order
        for (int i = 1; i < LINES; i++)
            if (first[i] >= 0 && first[i - 1] >= 0 && first[i] <= first[i - 1])
                fail(row_check(PHASE),
                     $sformatf("%s %s at clock %0d, not after the %s %s at clock %0d", line_names[i],
                               line_opens[i], first[i], line_names[i - 1], line_opens[i - 1], first[i - 1]),
                     current_row, first[i], state);

        // reset, clamp and pulse end with the read window
        close = move_count[4] > 1 ? moves[4][1] : -1;
        for (int i = 0; i < 3; i++)
            if (move_count[i] > 1 && moves[i][1] != close)
                fail(row_check(PHASE),
                     $sformatf("%s ends at clock %0d, the read window at %0d", line_names[i], moves[i][1], close),
                     current_row, moves[i][1], state);

        if (windows != 1)
            fail(row_check(OUTPUT), $sformatf("%0d read windows sampled", windows), current_row, length, state);

        if (row_mode)
            fast_rows++;
        else
            slow_rows++;
        if (after_flip)
            flip_rows++;
        rows_done++;
        running = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Output at the read window's end
    // ------------------------------------------------------------------------
    task automatic check_output(string state);
        real expected;
        real error;

        expected = expected_out(bolometer(current_row));
        error    = sample > expected ? sample - expected : expected - sample;
        windows++;
        outputs_read++;
        if (error > largest_error)
            largest_error = error;
        if (!(error <= TOLERANCE))
            fail(row_check(OUTPUT),
                 $sformatf("output %.6f V at the window's end, expected %.6f V for %.1f fF",
                           sample, expected, bolometer(current_row) * 1e15),
                 current_row, offset, state);
        else if (after_wake)
            wake_rows_read++;
    endtask

    // ------------------------------------------------------------------------
    // Checks after each clock edge
    // ------------------------------------------------------------------------
    event checked;

    task automatic check_edge();
        logic [ROWS-1:0] own;
        logic [ROWS-1:0] moved;
        bit              line_now  [0:LINES-1];
        bit              line_last [0:LINES-1];
        int              next_row;
        bit              ended;
        bit              expect_standby;
        bit              expect_bypass;
        string           state;

        run_used  = run_sync;
        fast_used = fast_sync;
        run_sync  = run_meta;
        fast_sync = fast_meta;
        run_meta  = run;
        fast_meta = fast;

        if (running && fast != fast_last)
            flipped = 1'b1;
        fast_last = fast;
        offset    = state_offset();
        state     = state_name();

        // lines of other rows
        own   = line_of(current_row);
        moved = (row_rst ^ last_rst) | (row_pulse ^ last_pulse);
        if ((moved & ~own) !== '0)
            fail_once(0, SELECT, "a reset or pulse line of another row moves", current_row, offset, state);
        if (((row_sel ^ last_sel) & ~own & ~line_of((current_row + 1) % ROWS)) !== '0)
            fail_once(1, SELECT, "a select line other than this row's and the next row's moves",
                      current_row, offset, state);

        // moves of this row's lines
        if (running) begin
            line_now  = '{row_rst[current_row], clamp, row_pulse[current_row], hold, read};
            line_last = '{last_rst[current_row], last_clamp, last_pulse[current_row], last_hold, last_read};
            for (int i = 0; i < LINES; i++)
                if (line_now[i] !== line_last[i]) begin
                    if (move_count[i] < MOVES)
                        moves[i][move_count[i]] = offset;
                    move_count[i]++;
                end
            if (last_read === 1'b1 && read === 1'b0)
                check_output(state);
        end

        // wake measured from the lines alone
        if (last_standby === 1'b1 && standby === 1'b0)
            standby_fell = clock_index;
        if (standby_fell >= 0) begin
            if (last_bypass === 1'b1 && bypass === 1'b0)
                measure(BYPASSED, clock_index - standby_fell, BYPASS_TIME);
            if (last_standby === 1'b0 && standby === 1'b1) begin
                measure(RETURN, clock_index - standby_fell, WAKE_TIME);
                standby_fell = -1;
            end else if (last_rst[current_row] === 1'b1 && row_rst[current_row] === 1'b0) begin
                measure(ROW_START, clock_index - (row_fast === 1'b1 ? 1 : 2) * RESET_OPEN - standby_fell, WAKE_TIME);
                standby_fell = -1;
            end
        end

        // row end, at the select's move
        ended = 1'b0;
        if (row_sel !== last_sel) begin
            next_row = (current_row + 1) % ROWS;
            if (running) begin
                end_row(offset);
                ended = 1'b1;
            end else begin
                fail(idle_check(), $sformatf("select moves in %s", state), current_row, offset, state);
            end
            if (row_sel !== line_of(next_row))
                fail(current_row == ROWS - 1 ? WRAP : SELECT,
                     $sformatf("select moves to row %0d, expected row %0d", selected(), next_row),
                     current_row, offset, state);
            else if (next_row == 0)
                wraps++;
            current_row = selected() < 0 ? next_row : selected();
            idle_start  = clock_index;
            reported    = '0;
        end else if (running && !overrun && offset >= scale * ROW_CLOCKS) begin
            fail(row_check(PHASE), "row has not ended", current_row, offset, state);
            overrun = 1'b1;
        end

        // next row at once, standby or wake
        if (ended) begin
            if (run_used)
                start_row(1'b0);
            else
                enter_standby(1'b1);
        end else if (waking && clock_index - wake_start == WAKE_TIME) begin
            waking = 1'b0;
            if (run_used)
                start_row(1'b1);
            else
                enter_standby(1'b0);
        end else if (!running && !waking && run_used) begin
            start_wake();
        end
        offset = state_offset();
        state  = state_name();

        // select
        if (!$onehot(row_sel))
            fail_once(2, SELECT, $sformatf("%0d rows selected", $countones(row_sel)), current_row, offset, state);
        else if (row_sel !== line_of(current_row))
            fail_once(3, SELECT, "another row is selected", current_row, offset, state);
        if (row !== 8'(current_row))
            fail_once(4, SELECT, $sformatf("row number %0d", row), current_row, offset, state);

        // reset held closed outside this row's release
        if ((~row_rst & ~line_of(current_row)) !== '0)
            fail_once(5, RESET, "reset open on an unselected row", current_row, offset, state);
        if (row_rst[current_row] !== 1'b1
            && !(running && offset >= scale * RESET_OPEN && offset < scale * READ_OFF))
            fail_once(6, running ? row_check(RESET) : idle_check(), "reset open outside the row's release",
                      current_row, offset, state);
        if ((row_pulse & ~line_of(current_row)) !== '0)
            fail_once(7, SELECT, "pulse high on an unselected row", current_row, offset, state);

        // phase overlap
        if (row_pulse[current_row] !== 1'b0 && (row_rst[current_row] !== 1'b0 || clamp !== 1'b0))
            fail_once(8, running ? row_check(PHASE) : idle_check(), "pulse high with the reset or the clamp closed",
                      current_row, offset, state);
        if (clamp !== 1'b1 && row_rst[current_row] !== 1'b0)
            fail_once(9, running ? row_check(PHASE) : idle_check(), "clamp open with the reset closed",
                      current_row, offset, state);
        if (read !== 1'b0 && (row_pulse[current_row] !== 1'b1 || clamp !== 1'b0 || hold !== 1'b0))
            fail_once(10, running ? row_check(WINDOW) : idle_check(),
                      "read window open with the pulse low, the clamp closed or the hold closed",
                      current_row, offset, state);

        // standby and wake
        if (!running && (clamp !== 1'b1 || hold !== 1'b1 || read !== 1'b0 || row_pulse !== '0))
            fail_once(11, idle_check(), $sformatf("a column or pulse line moves in %s", state),
                      current_row, offset, state);

        // mode
        if (running && row_fast !== row_mode)
            fail_once(12, MODE, $sformatf("mode output %b", row_fast), current_row, offset, state);

        // standby and bypass against the tracker, and standby against the
        // row's own lines
        expect_standby = !running && !waking;
        expect_bypass  = expect_standby || (waking && clock_index - wake_start < BYPASS_TIME);
        if (standby !== expect_standby)
            fail_once(14, STANDBY, $sformatf("standby %b, expected %b", standby, expect_standby),
                      current_row, offset, state);
        if (standby !== 1'b0 && (clamp !== 1'b1 || hold !== 1'b1 || read !== 1'b0))
            fail_once(15, STANDBY, "standby high with the clamp, the hold or the read window open",
                      current_row, offset, state);
        if (bypass !== expect_bypass)
            fail_once(16, BYPASS, $sformatf("bypass %b, expected %b", bypass, expect_bypass),
                      current_row, offset, state);

        // model output while the column is in standby or waking
        if (!running) begin
            if (out == out)
                fail_once(17, SILENT, $sformatf("model output %.6f V in %s", out, state), current_row, offset, state);
            else
                silent_edges++;
        end

        if (read === 1'b1)
            sample = out;

        last_rst     = row_rst;
        last_sel     = row_sel;
        last_pulse   = row_pulse;
        last_clamp   = clamp;
        last_hold    = hold;
        last_read    = read;
        last_standby = standby;
        last_bypass  = bypass;
        -> checked;
    endtask

    always @(posedge clk)
        if (rst_n)
            clock_index++;

    always @(negedge clk)
        if (clock_index > 0 && !finished)
            check_edge();

    // ------------------------------------------------------------------------
    // Lines switch on clock edges alone
    // ------------------------------------------------------------------------
    realtime last_edge = 0;

    always @(posedge clk)
        last_edge = $realtime;

    always @(row or row_rst or row_sel or row_pulse or clamp or hold or read or row_fast or standby or bypass)
        if (clock_stopped)
            fail_once(18, STOP, $sformatf("a line moves at %.1f ns with the clock stopped", $realtime),
                      current_row, offset, state_name());
        else if (clock_index > 0 && $realtime != last_edge)
            fail_once(13, EDGE, $sformatf("a line moves at %.1f ns, between clock edges", $realtime),
                      current_row, offset, state_name());

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Pins change a quarter period after the falling edge, clear of both the
    // sequencer's sampling edge and the checks. Every wait below passes at
    // least one check, so two waits in a row never land on the same edge.
    task automatic at_row(int number, int clock);
        do
            @(checked);
        while (!(rows_started == number && running && offset >= clock));
        #50;
    endtask

    task automatic at_wake(int clock);
        do
            @(checked);
        while (!(waking && offset >= clock));
        #50;
    endtask

    task automatic in_standby();
        do
            @(checked);
        while (running || waking);
        #50;
    endtask

    task automatic idle_for(int clocks);
        wait (!running);
        repeat (clocks)
            @(negedge clk);
        #50;
    endtask

    task automatic next_clock();
        @(checked);
        #50;
    endtask

    // Run is low for one clock in a row of the frames, one offset earlier in
    // each row, so that every offset of both modes is visited and no low
    // clock runs into the next row's.
    task automatic toggle_in_row(int number);
        int clock;
        do
            @(checked);
        while (!(rows_started == number && running));
        clock = scale * ROW_CLOCKS - 1 - (number - 1) % (scale * ROW_CLOCKS);
        while (offset < clock)
            @(checked);
        #50 run = 1'b0;
        row_toggled[row_mode][offset] = 1'b1;
        next_clock();
        run = 1'b1;
    endtask

    // Clock held low in standby. Run rises and the mode pin is set halfway
    // through, and no line may move until the clock runs again.
    localparam int STOP_STEP = STOP_CLOCKS / STOP_SAMPLES;

    logic [8+3*ROWS+5:0] held;
    int                  stop_samples = 0;

    function automatic logic [8+3*ROWS+5:0] lines();
        return {row, row_rst, row_sel, row_pulse, clamp, hold, read, row_fast, standby, bypass};
    endfunction

    task automatic hold_clock();
        if (running || waking)
            fail(STOP, "clock stopped outside standby", current_row, offset, state_name());
        clock_stopped = 1'b1;
        held          = lines();
        for (int i = 0; i < STOP_SAMPLES; i++) begin
            #(STOP_STEP * 200);
            if (lines() !== held || out == out)
                fail(STOP, $sformatf("lines or model output moved after %0d stopped clocks", (i + 1) * STOP_STEP),
                     current_row, offset, state_name());
            else
                stop_samples++;
            if (i == STOP_SAMPLES / 2) begin
                fast = 1'b1;
                run  = 1'b1;
            end
        end
        clock_stopped = 1'b0;
    endtask

    // Run is low for one clock at a given clock of a wake, and falls at the
    // first clock of the row after it.
    task automatic toggle_in_wake(int clock);
        int number;
        number = rows_started + 1;
        in_standby();
        run = 1'b1;
        at_wake(clock);
        run = 1'b0;
        wake_toggled[fast][offset] = 1'b1;
        next_clock();
        run = 1'b1;
        at_row(number, 0);
        run = 1'b0;
    endtask

    // Run falls at a given clock of a wake and stays low.
    task automatic fall_in_wake(int clock);
        in_standby();
        run = 1'b1;
        at_wake(clock);
        run = 1'b0;
        wake_fell[fast][offset] = 1'b1;
    endtask

    // The mode pin falls near the wake's end, the row taking the level seen
    // at its start.
    task automatic flip_in_wake(int clock);
        int number;
        number = rows_started + 1;
        in_standby();
        fast = 1'b1;
        run  = 1'b1;
        at_wake(clock);
        fast = 1'b0;
        at_row(number, 0);
        run = 1'b0;
    endtask

    initial begin
        wait (rst_n);
        for (int number = 1; number <= 2 * ROWS + 3; number++)
            toggle_in_row(number);
    end

    string figures;

    initial begin
        if (!$value$plusargs("figures=%s", figures))
            $fatal(1, "logic_tb: +figures=FILE is needed");
        model.load(figures);
        for (int i = 0; i < ROWS; i++)
            model.set_bolometer(i, bolometer(i));

        run_meta  = run;
        run_sync  = run;
        fast_meta = fast;
        fast_sync = fast;
        fast_last = fast;
        repeat (5)
            @(negedge clk);
        if (standby !== 1'b1 || bypass !== 1'b1)
            fail(STANDBY, $sformatf("standby %b and bypass %b in reset", standby, bypass),
                 current_row, offset, "reset");
        if (out == out)
            fail(SILENT, $sformatf("model output %.6f V in reset", out), current_row, offset, "reset");
        last_rst     = row_rst;
        last_sel     = row_sel;
        last_pulse   = row_pulse;
        last_clamp   = clamp;
        last_hold    = hold;
        last_read    = read;
        last_standby = standby;
        last_bypass  = bypass;
        #50 rst_n = 1'b1;
        repeat (20)
            @(negedge clk);
        #50 run = 1'b1;

        // fast frame, then a slow one, each flipped inside its last row
        at_row(ROWS, 50);
        fast = 1'b0;
        at_row(2 * ROWS, 100);
        fast = 1'b1;

        // flips inside single rows
        at_row(2 * ROWS + 1, 50);
        fast = 1'b0;
        at_row(2 * ROWS + 2, 100);
        fast = 1'b1;

        // run falls inside a fast row and rises for a slow one
        at_row(2 * ROWS + 4, 60);
        run = 1'b0;
        idle_for(150);
        fast = 1'b0;
        idle_for(150);
        run = 1'b1;
        at_row(2 * ROWS + 6, 120);
        run = 1'b0;
        idle_for(50);

        // clock held still in standby, then a fast row after the wake
        hold_clock();
        at_row(2 * ROWS + 7, 0);
        run = 1'b0;

        // mode pin falling before, at and after the edge that starts the row
        for (int clock = WAKE_TIME - PIN_DELAY - 1; clock < WAKE_TIME - PIN_DELAY + 2; clock++)
            flip_in_wake(clock);
        in_standby();
        fast = 1'b1;

        // run toggled and run falling at every clock of a wake, in both modes
        for (int mode = 1; mode >= 0; mode--) begin
            in_standby();
            fast = mode;
            for (int clock = 0; clock < WAKE_TIME; clock++)
                toggle_in_wake(clock);
            for (int clock = 0; clock < WAKE_TIME; clock++)
                fall_in_wake(clock);
        end
        in_standby();
        idle_for(50);
        finish_run();
    end

    // ------------------------------------------------------------------------
    // Watchdog and summary
    // ------------------------------------------------------------------------
    initial begin
        wait (clock_index == RUN_CLOCKS);
        fail(RUN, $sformatf("bench stopped after %0d rows", rows_done), current_row, offset, state_name());
        finish_run();
    end

    task automatic finish_run();
        int fast_toggles, slow_toggles;
        int fast_wake_toggles, slow_wake_toggles;
        int fast_falls, slow_falls;

        finished = 1'b1;
        if (rows_done != RUN_ROWS || fast_rows != FAST_ROWS || slow_rows != SLOW_ROWS)
            fail(RUN, $sformatf("%0d rows run (%0d fast, %0d slow), expected %0d (%0d, %0d)", rows_done,
                                fast_rows, slow_rows, RUN_ROWS, FAST_ROWS, SLOW_ROWS),
                 current_row, offset, "end");
        if (wraps != WRAPS)
            fail(WRAP, $sformatf("%0d wraps from row %0d to row 0, expected %0d", wraps, ROWS - 1, WRAPS),
                 current_row, offset, "end");
        if (outputs_read != RUN_ROWS)
            fail(OUTPUT, $sformatf("%0d outputs read, expected %0d", outputs_read, RUN_ROWS),
                 current_row, offset, "end");

        // every wake measured on the lines and every offset visited
        if (measured[ROW_START] != wake_rows || measured[RETURN] != standby_after_wake
            || measured[BYPASSED] != wakes || wake_rows == 0 || standby_after_wake == 0)
            fail(WAKE, $sformatf("%0d wakes, %0d rows and %0d returns to standby measured of %0d, %0d and %0d",
                                 measured[BYPASSED], measured[ROW_START], measured[RETURN], wakes, wake_rows,
                                 standby_after_wake),
                 current_row, offset, "end");
        if (wake_rows_read != wake_rows)
            fail(SILENT, $sformatf("%0d first rows after a wake read correctly of %0d", wake_rows_read, wake_rows),
                 current_row, offset, "end");
        if (standby_after_row == 0 || silent_edges == 0)
            fail(STANDBY, $sformatf("standby entered %0d times at a row's end, %0d silent edges",
                                    standby_after_row, silent_edges),
                 current_row, offset, "end");
        fast_toggles      = $countones(row_toggled[1]);
        slow_toggles      = $countones(row_toggled[0]);
        fast_wake_toggles = $countones(wake_toggled[1]);
        slow_wake_toggles = $countones(wake_toggled[0]);
        fast_falls        = $countones(wake_fell[1]);
        slow_falls        = $countones(wake_fell[0]);
        if (fast_toggles != ROW_CLOCKS || slow_toggles != 2 * ROW_CLOCKS)
            fail(RUN, $sformatf("run toggled at %0d fast and %0d slow row clocks, expected %0d and %0d",
                                fast_toggles, slow_toggles, ROW_CLOCKS, 2 * ROW_CLOCKS),
                 current_row, offset, "end");
        if (fast_wake_toggles != WAKE_TIME || slow_wake_toggles != WAKE_TIME
            || fast_falls != WAKE_TIME || slow_falls != WAKE_TIME)
            fail(WAKE, $sformatf("run toggled at %0d and %0d and fell at %0d and %0d wake clocks, expected %0d",
                                 fast_wake_toggles, slow_wake_toggles, fast_falls, slow_falls, WAKE_TIME),
                 current_row, offset, "end");
        if (stop_samples != STOP_SAMPLES)
            fail(STOP, $sformatf("%0d of %0d samples static with the clock stopped", stop_samples, STOP_SAMPLES),
                 current_row, offset, "end");

        $display("rows %0d (fast %0d, slow %0d, after a mode flip %0d), wraps %0d, outputs %0d",
                 rows_done, fast_rows, slow_rows, flip_rows, wraps, outputs_read);
        $display("largest output error %.3g V", largest_error);
        $display("standby entered %0d times at a row's end and %0d times at a wake's end, model silent at %0d edges",
                 standby_after_row, standby_after_wake, silent_edges);
        $display("wakes %0d, measured from the fall of standby:", wakes);
        for (int i = 0; i < 3; i++)
            $display("  %-20s %0d times, after %0d to %0d clocks", length_names[i], measured[i], shortest[i],
                     longest[i]);
        $display("first rows after a wake read %0d of %0d", wake_rows_read, wake_rows);
        $display("run toggled at %0d fast and %0d slow row clocks, at %0d and %0d wake clocks, fell at %0d and %0d",
                 fast_toggles, slow_toggles, fast_wake_toggles, slow_wake_toggles, fast_falls, slow_falls);
        $display("clocks %0d, stopped for %0d periods in standby, %0d of %0d samples static",
                 clock_index, STOP_CLOCKS, stop_samples, STOP_SAMPLES);
        for (int i = 0; i < CHECKS; i++)
            $display("check %-7s %0d failed", check_names[i], check_failures[i]);
        $display("failures = %0d", failures);
        $finish(0);
    endtask

endmodule
