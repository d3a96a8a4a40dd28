// ============================================================================
// rowgate.sv  Per-row reset, select and pulse gating
// ============================================================================
`timescale 1ns / 1ps

module rowgate #(
    parameter int ROWS = 3
) (
    input  logic [7:0]      row,
    input  logic            rst,
    input  logic            sel,
    input  logic            pulse,
    output logic [ROWS-1:0] row_rst,
    output logic [ROWS-1:0] row_sel,
    output logic [ROWS-1:0] row_pulse
);

    // Unselected rows keep their reset switch closed.
    always_comb begin
        for (int i = 0; i < ROWS; i++) begin
            row_rst[i]   = (row == 8'(i)) ? rst : 1'b1;
            row_sel[i]   = (row == 8'(i)) && sel;
            row_pulse[i] = (row == 8'(i)) && pulse;
        end
    end

endmodule
