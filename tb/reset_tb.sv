// ============================================================================
// reset_tb.sv  Unknown readout outputs through reset and its release
// ============================================================================
`timescale 1ns / 1ps

module reset_tb;

    localparam int ROWS = 240;

    logic            clk   = 1'b0;
    logic            rst_n = 1'b0;
    logic            fast  = 1'bx;
    logic            run   = 1'bx;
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

    // 5 MHz
    always #100 clk = !clk;

    readout #(.ROWS(ROWS)) readout (.*);

    // ------------------------------------------------------------------------
    // Unknown bits
    // ------------------------------------------------------------------------
    localparam int BITS = 8 + 3 * ROWS + 6;

    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown_ever = '0;
    logic [BITS-1:0] unknown_stage;

    assign outputs = {row, row_rst, row_sel, row_pulse, clamp, hold, read, row_fast, standby, bypass};

    task automatic sample();
        for (int i = 0; i < BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_stage[i] = 1'b1;
    endtask

    // The first sample is taken 1 ns into a stage, so that a reset asserted
    // between edges is seen before the next edge.
    task automatic stage(string name, int clocks);
        unknown_stage = '0;
        #1 sample();
        repeat (clocks) begin
            @(negedge clk);
            sample();
        end
        unknown_ever |= unknown_stage;
        $display("%-36s %4d unknown output bits", name, $countones(unknown_stage));
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Pins change a quarter period after the falling edge.
    task automatic pins(logic level);
        @(negedge clk);
        #50;
        fast = level;
        run  = level;
    endtask

    initial begin
        // in reset from the first edge, pins unknown, low, then high
        @(posedge clk);
        stage("reset, pins unknown", 10);
        pins(1'b0);
        stage("reset, pins low", 10);
        pins(1'b1);
        stage("reset, pins high", 10);

        // released with the pins low, then high through the wake and two fast
        // rows, and into the second slow one
        pins(1'b0);
        rst_n = 1'b1;
        stage("released, pins low", 300);
        pins(1'b1);
        stage("released, pins high", 250);
        @(negedge clk);
        #50 fast = 1'b0;
        stage("released, run high, fast low", 350);

        // asserted again between edges, inside a row
        #30 rst_n = 1'b0;
        fast = 1'bx;
        run  = 1'bx;
        stage("asserted inside a row, pins unknown", 10);
        pins(1'b1);
        rst_n = 1'b1;
        stage("released again, pins high", 250);

        $display("unknown_outputs = %0d", $countones(unknown_ever));
        $finish(0);
    end

endmodule
