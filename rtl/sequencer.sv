// ============================================================================
// sequencer.sv  Row counter, phase timing and mode latch
// ============================================================================
`timescale 1ns / 1ps

module sequencer #(
    parameter int ROWS     = 240,
    parameter int ROW_FAST = 100          // clocks in a fast row
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fast,
    input  logic       run,
    output logic [7:0] row,
    output logic [7:0] next_row,
    output logic       next_rst,
    output logic       next_sel,
    output logic       next_pulse,
    output logic       clamp,
    output logic       hold,
    output logic       read,
    output logic       row_fast
);

    // ------------------------------------------------------------------------
    // Phase times, in clocks of a fast row
    // ------------------------------------------------------------------------
    // The pulse rises one clock after the clamp opens, so the output buffer
    // has 1.8 us to follow it before the hold opens and H floats on its
    // input. The read window opens 2 us after the hold, once the buffer has
    // settled from the hold's step.
    localparam logic [7:0] RST_OFF    = 8'd5;     //  1.0 us
    localparam logic [7:0] CLAMP_OPEN = 8'd10;    //  2.0 us
    localparam logic [7:0] PULSE_ON   = 8'd11;    //  2.2 us
    localparam logic [7:0] HOLD_OPEN  = 8'd20;    //  4.0 us
    localparam logic [7:0] READ_ON    = 8'd30;    //  6.0 us
    localparam logic [7:0] RST_ON     = 8'd95;    // 19.0 us, pulse falls, clamp closes

    localparam logic [7:0] END_FAST   = 8'(ROW_FAST - 1);
    localparam logic [7:0] END_SLOW   = 8'(2 * ROW_FAST - 1);
    localparam logic [7:0] LAST_ROW   = 8'(ROWS - 1);

    logic       active;
    logic [7:0] count;
    logic       fast_meta;
    logic       fast_sync;
    logic       run_meta;
    logic       run_sync;

    logic       active_next;
    logic [7:0] count_next;
    logic       mode_next;
    logic [7:0] phase;
    logic       row_end;

    // ------------------------------------------------------------------------
    // Pin synchronisers
    // ------------------------------------------------------------------------
    // The mode and run pins come from outside the clock domain.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fast_meta <= 1'b1;
            fast_sync <= 1'b1;
            run_meta  <= 1'b0;
            run_sync  <= 1'b0;
        end else begin
            fast_meta <= fast;
            fast_sync <= fast_meta;
            run_meta  <= run;
            run_sync  <= run_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    assign row_end = !active || count == (row_fast ? END_FAST : END_SLOW);

    always_comb begin
        active_next = 1'b1;
        count_next  = count + 8'd1;
        next_row    = row;
        mode_next   = row_fast;

        if (row_end) begin
            active_next = run_sync;
            count_next  = '0;
            mode_next   = run_sync ? fast_sync : row_fast;
            if (active)
                next_row = (row == LAST_ROW) ? '0 : row + 8'd1;
        end
    end

    // A slow row runs the same phase table at half rate.
    assign phase = mode_next ? count_next : {1'b0, count_next[7:1]};

    // ------------------------------------------------------------------------
    // Row line phases, registered per row in the decoder
    // ------------------------------------------------------------------------
    // sel stays high through reset, idle and every row boundary, while the row
    // number moves on. One row's select then falls on the edge on which the
    // next row's rises, and a pixel with its reset closed always holds the
    // column, so the column source never leaves saturation and its slowly
    // filtered gate line is not kicked when a frame starts.
    assign next_rst   = !(active_next && phase >= RST_OFF && phase < RST_ON);
    assign next_sel   = 1'b1;
    assign next_pulse = active_next && phase >= PULSE_ON && phase < RST_ON;

    // ------------------------------------------------------------------------
    // State and column outputs
    // ------------------------------------------------------------------------
    // Outputs are decoded from the next state and registered, so they switch
    // together on the clock edge and never glitch on a counter carry.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active   <= 1'b0;
            count    <= '0;
            row      <= '0;
            row_fast <= 1'b1;
            clamp    <= 1'b1;
            hold     <= 1'b1;
            read     <= 1'b0;
        end else begin
            active   <= active_next;
            count    <= count_next;
            row      <= next_row;
            row_fast <= mode_next;
            clamp    <= !active_next || phase < CLAMP_OPEN || phase >= RST_ON;
            hold     <= !active_next || phase < HOLD_OPEN;
            read     <= active_next && phase >= READ_ON && phase < RST_ON;
        end
    end

endmodule
