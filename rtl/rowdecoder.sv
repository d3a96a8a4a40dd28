// ============================================================================
// rowdecoder.sv  Registered reset, select and pulse lines per row
// ============================================================================
`timescale 1ns / 1ps

module rowdecoder #(
    parameter int ROWS = 240
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [7:0]      next_row,
    input  logic            next_rst,
    input  logic            next_sel,
    input  logic            next_pulse,
    output logic [ROWS-1:0] row_rst,
    output logic [ROWS-1:0] row_sel,
    output logic [ROWS-1:0] row_pulse
);

    // Each line has its own register, so no line glitches while the row
    // number's bits change, and every line switches on the clock edge
    // together with the column's clamp and hold. Unselected rows keep their
    // reset switch closed, and row 0 holds the column through reset.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            row_rst   <= '1;
            row_sel   <= ROWS'(1);
            row_pulse <= '0;
        end else begin
            for (int i = 0; i < ROWS; i++) begin
                row_rst[i]   <= (next_row == 8'(i)) ? next_rst : 1'b1;
                row_sel[i]   <= (next_row == 8'(i)) && next_sel;
                row_pulse[i] <= (next_row == 8'(i)) && next_pulse;
            end
        end
    end

endmodule
