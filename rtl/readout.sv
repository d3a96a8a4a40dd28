// ============================================================================
// readout.sv  Sequencer and row decoder of the column readout
// ============================================================================
`timescale 1ns / 1ps

module readout #(
    parameter int ROWS     = 240,
    parameter int ROW_FAST = 100
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            fast,
    input  logic            run,
    output logic [7:0]      row,
    output logic [ROWS-1:0] row_rst,
    output logic [ROWS-1:0] row_sel,
    output logic [ROWS-1:0] row_pulse,
    output logic            clamp,
    output logic            hold,
    output logic            read,
    output logic            row_fast,
    output logic            standby,
    output logic            bypass
);

    logic [7:0] next_row;
    logic       next_rst;
    logic       next_sel;
    logic       next_pulse;

    sequencer #(.ROWS(ROWS), .ROW_FAST(ROW_FAST)) sequencer (
        .clk        (clk),
        .rst_n      (rst_n),
        .fast       (fast),
        .run        (run),
        .row        (row),
        .next_row   (next_row),
        .next_rst   (next_rst),
        .next_sel   (next_sel),
        .next_pulse (next_pulse),
        .clamp      (clamp),
        .hold       (hold),
        .read       (read),
        .row_fast   (row_fast),
        .standby    (standby),
        .bypass     (bypass)
    );

    rowdecoder #(.ROWS(ROWS)) rowdecoder (
        .clk        (clk),
        .rst_n      (rst_n),
        .next_row   (next_row),
        .next_rst   (next_rst),
        .next_sel   (next_sel),
        .next_pulse (next_pulse),
        .row_rst    (row_rst),
        .row_sel    (row_sel),
        .row_pulse  (row_pulse)
    );

endmodule
