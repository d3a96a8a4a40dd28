// ============================================================================
// sequencer.sv  Row counter, phase timing, mode latch and wake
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
    output logic       row_fast,
    output logic       standby,
    output logic       bypass
);

    // ------------------------------------------------------------------------
    // Phase times, in clocks of a fast row
    // ------------------------------------------------------------------------
    // The pulse rises one clock after the clamp opens, so the output buffer
    // has 2.6 us to follow it before the hold opens and H floats on its
    // input. A 6 fF row after a 16 fF row falls 0.44 V, which the buffer
    // slews slowest at ss, 85 C with capacitors high. The read window opens
    // 1.2 us after the hold, once the buffer has settled from the hold's
    // step.
    localparam logic [7:0] RST_OFF    = 8'd5;     //  1.0 us
    localparam logic [7:0] CLAMP_OPEN = 8'd10;    //  2.0 us
    localparam logic [7:0] PULSE_ON   = 8'd11;    //  2.2 us
    localparam logic [7:0] HOLD_OPEN  = 8'd24;    //  4.8 us
    localparam logic [7:0] READ_ON    = 8'd30;    //  6.0 us
    localparam logic [7:0] RST_ON     = 8'd95;    // 19.0 us, pulse falls, clamp closes

    // ------------------------------------------------------------------------
    // Wake from standby, in clocks from the fall of standby
    // ------------------------------------------------------------------------
    // The row counter times the wake, so both values must stay below 256.
    localparam int         WAKE       = 100;      // 20.0 us to the first row's start
    localparam int         BYPASS     = 40;       //  8.0 us to the fall of bypass

    localparam logic [7:0] WAKE_END   = 8'(WAKE - 1);
    localparam logic [7:0] BYPASS_OFF = 8'(BYPASS);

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
    logic       standby_next;
    logic [7:0] count_next;
    logic       mode_next;
    logic [7:0] phase;
    logic       row_end;
    logic       wake_end;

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
    // Between rows the sequencer is either in standby or waking, and count
    // times the wake. A wake always runs to its end, whatever run does
    // meanwhile, and only then starts a row or falls back to standby.
    assign row_end  = active && count == (row_fast ? END_FAST : END_SLOW);
    assign wake_end = !active && !standby && count == WAKE_END;

    always_comb begin
        active_next  = active;
        standby_next = standby;
        count_next   = count + 8'd1;
        next_row     = row;
        mode_next    = row_fast;

        if (row_end || wake_end) begin
            active_next  = run_sync;
            standby_next = !run_sync;
            count_next   = '0;
            mode_next    = run_sync ? fast_sync : row_fast;
            if (row_end)
                next_row = (row == LAST_ROW) ? '0 : row + 8'd1;
        end else if (standby) begin
            standby_next = !run_sync;
            count_next   = '0;
        end
    end

    // A slow row runs the same phase table at half rate.
    assign phase = mode_next ? count_next : {1'b0, count_next[7:1]};

    // ------------------------------------------------------------------------
    // Row line phases, registered per row in the decoder
    // ------------------------------------------------------------------------
    // sel stays high through reset, standby, the wake and every row boundary,
    // while the row number moves on. One row's select then falls on the edge
    // on which the next row's rises, and a pixel with its reset closed always
    // holds the column, so the column source never leaves saturation and its
    // slowly filtered gate line is not kicked when a frame starts.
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
            standby  <= 1'b1;
            count    <= '0;
            row      <= '0;
            row_fast <= 1'b1;
            clamp    <= 1'b1;
            hold     <= 1'b1;
            read     <= 1'b0;
            bypass   <= 1'b1;
        end else begin
            active   <= active_next;
            standby  <= standby_next;
            count    <= count_next;
            row      <= next_row;
            row_fast <= mode_next;
            clamp    <= !active_next || phase < CLAMP_OPEN || phase >= RST_ON;
            hold     <= !active_next || phase < HOLD_OPEN;
            read     <= active_next && phase >= READ_ON && phase < RST_ON;
            bypass   <= standby_next || (!active_next && count_next < BYPASS_OFF);
        end
    end

endmodule
