// ============================================================================
// sweep.sv  Model output over one frame of bolometer values
// ============================================================================
`timescale 1ns / 1ps

module sweep #(
    parameter int ROWS = 11
);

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

    string           figures;
    string           bolometers;
    int              file;
    real             value;
    real             sample;
    int              rows_read = 0;
    logic            window    = 1'b0;

    // 5 MHz
    always #100 clk = !clk;

    readout #(.ROWS(ROWS)) readout (.*);

    column_model #(.ROWS(ROWS)) model (.*);

    // ------------------------------------------------------------------------
    // Figures and bolometers
    // ------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("figures=%s", figures) || !$value$plusargs("bolometers=%s", bolometers))
            $fatal(1, "sweep: +figures=FILE and +bolometers=FILE are needed");
        if ($test$plusargs("slow"))
            fast = 1'b0;
        model.load(figures);
        file = $fopen(bolometers, "r");
        if (file == 0)
            $fatal(1, "sweep: cannot read %s", bolometers);
        for (int i = 0; i < ROWS; i++) begin
            if ($fscanf(file, "%f", value) != 1)
                $fatal(1, "sweep: %s holds fewer than %0d values", bolometers, ROWS);
            model.set_bolometer(i, value);
        end
        $fclose(file);

        #1000 rst_n = 1'b1;
        #1000 run   = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Output at the end of each read window
    // ------------------------------------------------------------------------
    always @(negedge clk)
        if (read) begin
            sample = out;
            window = 1'b1;
        end

    always @(negedge read)
        if (window) begin
            $display("row %0d cs %.6e out %.6f", row, model.cs[row], sample);
            window = 1'b0;
            rows_read++;
            if (rows_read == ROWS)
                $finish;
        end

endmodule
