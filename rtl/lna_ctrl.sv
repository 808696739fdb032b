// Test-mode sequencer of the LNA with synchronised inputs and break-before-make switches.
`timescale 1ns / 1ps

module lna_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,       // 0: power-down, held in reset as by RST_N
    input  logic TEST_EN,
    input  logic SEL,      // 0 detector, 1 bias replica
    output logic DET_EN,
    output logic REP_EN,
    output logic SW_DET,
    output logic SW_REP
);

    localparam logic [2:0] WARM_UP = 3'd7;  // switch closes 8 cycles after test rises
    localparam logic [2:0] GAP = 3'd1;      // 2 cycles, break-before-make

    logic test_meta, test_sync, test_last;
    logic sel_meta, sel_sync, sel_last;
    logic [2:0] wait_count;

    logic test_rise, test_fall, sel_change, change, ready;

    // RESET: RST_N low or the macro powered down, each asynchronous
    logic reset_n;
    assign reset_n = RST_N & EN;

    // EDGES OF THE SYNCHRONISED INPUTS
    assign test_rise  = test_sync & ~test_last;
    assign test_fall  = ~test_sync & test_last;
    assign sel_change = test_sync & test_last & (sel_sync ^ sel_last);
    assign change     = test_rise | test_fall | sel_change;
    assign ready      = test_sync & ~change & (wait_count == 3'd0);

    // Release of the reset (RST_N or EN rising) needs no synchroniser: after reset every
    // flop past the first synchroniser stages has D equal to its reset value.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            test_meta  <= 1'b0;
            test_sync  <= 1'b0;
            test_last  <= 1'b0;
            sel_meta   <= 1'b0;
            sel_sync   <= 1'b0;
            sel_last   <= 1'b0;
            wait_count <= 3'd0;
            DET_EN     <= 1'b0;
            REP_EN     <= 1'b0;
            SW_DET     <= 1'b0;
            SW_REP     <= 1'b0;
        end else begin
            // SYNCHRONISERS
            test_meta <= TEST_EN;
            test_sync <= test_meta;
            sel_meta  <= SEL;
            sel_sync  <= sel_meta;
            test_last <= test_sync;
            sel_last  <= sel_sync;

            // WAIT COUNTER
            if (test_rise)
                wait_count <= WARM_UP;
            else if (test_fall)
                wait_count <= GAP;
            else if (sel_change)
                // a select change during the warm-up keeps the rest of the warm-up
                wait_count <= (wait_count > GAP) ? wait_count - 3'd1 : GAP;
            else if (wait_count != 3'd0)
                wait_count <= wait_count - 3'd1;

            // ENABLES: on at once, off after the switches have opened
            DET_EN <= test_sync | (DET_EN & (change | wait_count != 3'd0));
            REP_EN <= (test_sync & sel_sync) | (REP_EN & (change | wait_count != 3'd0));

            // SWITCHES
            SW_DET <= ready & ~sel_sync;
            SW_REP <= ready & sel_sync;
        end
    end

endmodule
