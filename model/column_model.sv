// ============================================================================
// column_model.sv  Real-number model of the pixel column readout
// ============================================================================
`timescale 1ns / 1ps

module column_model #(
    parameter int ROWS = 1
) (
    input  logic [ROWS-1:0] row_rst,
    input  logic [ROWS-1:0] row_sel,
    input  logic [ROWS-1:0] row_pulse,
    input  logic            clamp,
    input  logic            hold,
    input  logic            standby,
    output real             out
);

    // ------------------------------------------------------------------------
    // Model figures, from the block runs at one corner
    // ------------------------------------------------------------------------
    real vpulse;            // pulse rail, V
    real vr;                // reset level, V
    real vc;                // clamp level, V
    real cr;                // reference capacitor, F
    real cg;                // gate parasitics, bootstrapped follower included, F
    real release_charge;    // charge left on the gate by the reset's release, C
    real gate_floor;        // gate level where the reset junction conducts, V
    real ccl;               // clamp capacitor, F
    real ch;                // hold capacitor, F
    real cx;                // parasitics of x and h, buffer input included, F
    real clamp_step;        // x step as the clamp opens, V
    real hold_step;         // h step as the hold opens, at h = vc, V
    real hold_slope;        // change of that step with h, V/V
    real buffer_gain;       // buffer slope about vc
    real buffer_offset;     // buffer output less its input at vc, V
    real out_low;           // buffer output range, V
    real out_high;

    // follower transfer, column level against gate level
    localparam int POINTS = 512;
    real follower_gate [0:POINTS-1];
    real follower_col  [0:POINTS-1];
    int  follower_points;

    // bolometer of each row, F
    real cs [0:ROWS-1];

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    real gate [0:ROWS-1];
    real col;
    real col_clamped;       // column level when the clamp opened
    real col_held;          // column level when the hold opened
    real x;
    real x_clamped;
    real x_held;
    real h;
    logic loaded = 1'b0;
    event bolometers;

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------
    function automatic real total(int row);
        return cs[row] + cr + cg;
    endfunction

    // Gate step as VA rises and VB falls by the pulse rail
    function automatic real pulse_step(int row);
        return -vpulse * (cr - cs[row]) / total(row);
    endfunction

    function automatic real floor_at(real level);
        return level < gate_floor ? gate_floor : level;
    endfunction

    // Follower, interpolated in its measured transfer and held at its ends
    function automatic real follower(real level);
        int k;
        if (level <= follower_gate[0])
            return follower_col[0];
        if (level >= follower_gate[follower_points - 1])
            return follower_col[follower_points - 1];
        k = 1;
        while (follower_gate[k] < level)
            k++;
        return follower_col[k - 1] + (follower_col[k] - follower_col[k - 1])
               * (level - follower_gate[k - 1]) / (follower_gate[k] - follower_gate[k - 1]);
    endfunction

    function automatic real divider();
        return ccl / (ccl + ch + cx);
    endfunction

    // Divider of x alone, once the hold switch has opened
    function automatic real divider_open();
        return ccl / (ccl + cx);
    endfunction

    function automatic real buffer(real level);
        real value;
        value = vc + buffer_offset + buffer_gain * (level - vc);
        if (value < out_low)
            return out_low;
        if (value > out_high)
            return out_high;
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // Column line
    // ------------------------------------------------------------------------
    // Exactly one selected pixel drives the column. With none or several the
    // level is undefined, and the output becomes NaN.
    function automatic real column_level();
        int count;
        real level;
        count = 0;
        level = 0.0;
        for (int i = 0; i < ROWS; i++) begin
            if (row_sel[i]) begin
                count++;
                level = follower(gate[i]);
            end
        end
        return count == 1 ? level : 0.0 / 0.0;
    endfunction

    // ------------------------------------------------------------------------
    // Phase edges
    // ------------------------------------------------------------------------
    // Lines that switch on one clock edge may wake this block once each, so
    // every edge is taken against the level last seen.
    logic [ROWS-1:0] rst_seen   = '1;
    logic [ROWS-1:0] pulse_seen = '0;
    logic            clamp_seen = 1'b1;
    logic            hold_seen  = 1'b1;

    // Standby and the wake are not modelled. The output is NaN from the rise
    // of standby until the reset of the first row after the wake opens.
    logic            silent     = 1'b0;

    always @(row_rst or row_sel or row_pulse or clamp or hold or standby or bolometers) begin
        if (loaded) begin
            if (standby)
                silent = 1'b1;
            else if (~row_rst !== '0)
                silent = 1'b0;

            // pixel gates
            for (int i = 0; i < ROWS; i++) begin
                if (row_rst[i])
                    gate[i] = vr;
                else if (rst_seen[i])
                    gate[i] = floor_at(vr - release_charge / total(i));
                if (!row_rst[i] && row_pulse[i] != pulse_seen[i])
                    gate[i] = floor_at(row_pulse[i] ? gate[i] + pulse_step(i) : gate[i] - pulse_step(i));
            end
            rst_seen   = row_rst;
            pulse_seen = row_pulse;
            col = column_level();

            // clamp and hold edges
            if (!clamp && clamp_seen) begin
                col_clamped = col;
                x_clamped   = vc + clamp_step;
            end
            if (hold && !hold_seen) begin
                col_clamped = col;
                x_clamped   = x;
            end
            if (!hold && hold_seen) begin
                col_held = col;
                x_held   = x;
                h        = x + hold_step + hold_slope * (x - vc);
            end
            clamp_seen = clamp;
            hold_seen  = hold;

            // clamped, shared and held levels
            if (clamp)
                x = vc;
            else if (hold)
                x = x_clamped + divider() * (col - col_clamped);
            else
                x = x_held + divider_open() * (col - col_held);
            if (hold)
                h = x;
            out = silent ? 0.0 / 0.0 : buffer(h);
        end
    end

    // ------------------------------------------------------------------------
    // Figures and bolometers
    // ------------------------------------------------------------------------
    task automatic set_bolometer(int row, real value);
        cs[row] = value;
        -> bolometers;
    endtask

    // One figure a line, "name value" in SI units, and the follower as
    // "follower gate col" lines in rising gate order. Every figure is needed
    // exactly once.
    localparam int FIGURES = 17;

    string figure_names [0:FIGURES-1] = '{
        "vpulse", "vr", "vc", "cr", "cg", "release_charge", "gate_floor",
        "ccl", "ch", "cx", "clamp_step", "hold_step", "hold_slope",
        "buffer_gain", "buffer_offset", "out_low", "out_high"};

    function automatic int figure_index(string name);
        for (int i = 0; i < FIGURES; i++)
            if (figure_names[i] == name)
                return i;
        return -1;
    endfunction

    task automatic load(string path);
        int           file;
        int           count;
        int           index;
        string        name;
        string        line;
        real          first;
        real          second;
        real          figure [0:FIGURES-1];
        logic [FIGURES-1:0] given;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "column_model: cannot read %s", path);
        follower_points = 0;
        given = '0;
        while ($fgets(line, file) > 0) begin
            name = "";
            count = $sscanf(line, "%s %f %f", name, first, second);
            if (name == "" || name.substr(0, 0) == "#")
                continue;
            if (name == "follower") begin
                if (count != 3)
                    $fatal(1, "column_model: %s: bad follower line: %s", path, line);
                if (follower_points == POINTS)
                    $fatal(1, "column_model: %s: more than %0d follower points", path, POINTS);
                if (follower_points > 0 && first <= follower_gate[follower_points - 1])
                    $fatal(1, "column_model: %s: follower gate levels must rise", path);
                follower_gate[follower_points] = first;
                follower_col[follower_points]  = second;
                follower_points++;
                continue;
            end
            index = figure_index(name);
            if (index < 0 || count != 2 || given[index])
                $fatal(1, "column_model: %s: unknown, bad or repeated line: %s", path, line);
            figure[index] = first;
            given[index]  = 1'b1;
        end
        $fclose(file);
        if (given != '1)
            $fatal(1, "column_model: %s lacks figures (mask %b)", path, given);
        if (follower_points < 2)
            $fatal(1, "column_model: %s: the follower needs two points or more", path);

        vpulse         = figure[0];
        vr             = figure[1];
        vc             = figure[2];
        cr             = figure[3];
        cg             = figure[4];
        release_charge = figure[5];
        gate_floor     = figure[6];
        ccl            = figure[7];
        ch             = figure[8];
        cx             = figure[9];
        clamp_step     = figure[10];
        hold_step      = figure[11];
        hold_slope     = figure[12];
        buffer_gain    = figure[13];
        buffer_offset  = figure[14];
        out_low        = figure[15];
        out_high       = figure[16];

        for (int i = 0; i < ROWS; i++)
            gate[i] = vr;
        x         = vc;
        h         = vc;
        x_clamped = vc;
        x_held    = vc;
        col       = column_level();
        silent    = standby === 1'b1;
        out       = silent ? 0.0 / 0.0 : buffer(h);
        loaded    = 1'b1;
    endtask

endmodule
