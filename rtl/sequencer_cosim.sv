// ============================================================================
// sequencer_cosim.sv  Sequencer and row decoder for ngspice d_cosim
// ============================================================================
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [3:0]  in,
    output logic [14:0] out
);

    logic       clk;
    logic       rst_n;
    logic       fast;
    logic       run;
    logic [7:0] row;
    logic       clamp;
    logic       hold;
    logic       read;
    logic       row_fast;
    logic       standby;
    logic       bypass;
    logic [2:0] row_rst;
    logic [2:0] row_sel;
    logic [2:0] row_pulse;

    // d_cosim lists each vector MSB first, so these concatenations follow the
    // order of the bridge nodes in the netlist.
    assign {clk, rst_n, fast, run} = in;

    assign out = {row_rst[0],   row_rst[1],   row_rst[2],
                  row_sel[0],   row_sel[1],   row_sel[2],
                  row_pulse[0], row_pulse[1], row_pulse[2],
                  clamp, hold, read, row_fast, standby, bypass};

    // Three pixels stand for the column in the benches, so the frame wraps
    // after three rows and a long run reads them again in turn.
    readout #(.ROWS(3)) readout (.*);

endmodule
