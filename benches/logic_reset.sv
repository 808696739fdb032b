// Reset test of the synthesised control logic on the kit's cell models.
// Run four times: reset by RST_N with EN high, or by EN (power-down) with RST_N high,
// each with the clock stopped or running while in reset.
`timescale 1ns / 1ps

module lna_ctrl_reset_tb;

    localparam real HALF_PERIOD = 15.625;  // 32 MHz

    // every input unknown at power-up
    logic clk, rst_n, en, test_en, sel;
    logic det_en, rep_en, sw_det, sw_rep;

    logic clock_runs = 1'b0;
    logic sampling = 1'b0;
    bit clock_in_reset;
    bit reset_by_en;
    int samples = 0;
    int unknowns = 0;
    int high_in_reset = 0;
    int mode_faults = 0;

    lna_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .TEST_EN(test_en), .SEL(sel),
        .DET_EN(det_en), .REP_EN(rep_en), .SW_DET(sw_det), .SW_REP(sw_rep)
    );

    // CLOCK
    always #HALF_PERIOD if (clock_runs) clk = (clk === 1'b0);

    // SAMPLES: every nanosecond from the first reset on
    always #1 if (sampling) begin
        samples++;
        if (^{det_en, rep_en, sw_det, sw_rep} === 1'bx) begin
            unknowns++;
            if (unknowns <= 10)
                $display("unknown output at %0t ns: DET_EN REP_EN SW_DET SW_REP = %b",
                         $time, {det_en, rep_en, sw_det, sw_rep});
        end
        if ((rst_n === 1'b0 || en === 1'b0) && {det_en, rep_en, sw_det, sw_rep} !== 4'b0000) begin
            high_in_reset++;
            if (high_in_reset <= 10)
                $display("output not low in reset at %0t ns: DET_EN REP_EN SW_DET SW_REP = %b",
                         $time, {det_en, rep_en, sw_det, sw_rep});
        end
    end

    task automatic cycles(input int count);
        repeat (count) #(2 * HALF_PERIOD);
    endtask

    // the run's reset pin, low to reset
    task automatic set_reset(input logic level);
        if (reset_by_en)
            en = level;
        else
            rst_n = level;
    endtask

    initial begin
        if (!$value$plusargs("clock_in_reset=%d", clock_in_reset)) begin
            $display("no +clock_in_reset=0|1");
            $finish;
        end
        if (!$value$plusargs("reset_by_en=%d", reset_by_en)) begin
            $display("no +reset_by_en=0|1");
            $finish;
        end

        // POWER-UP: inputs unknown, then driven with the reset pin low. Reset by EN,
        // RST_N stays unknown for the first cycles: EN alone holds the logic.
        #50;
        set_reset(1'b0);
        if (!reset_by_en)
            en = 1'b1;
        test_en = 1'b1;
        sel = 1'b1;
        clk = 1'b0;
        clock_runs = clock_in_reset;
        #1 sampling = 1'b1;

        // RESET HELD while the test inputs move
        cycles(3);
        #7.3 test_en = 1'b0;
        if (reset_by_en)
            rst_n = 1'b1;
        cycles(2);
        #11.9 sel = 1'b0;
        cycles(3);
        #4.1 test_en = 1'b1;
        #19.7 set_reset(1'b1);

        // DETECTOR, THEN REPLICA
        if (!clock_in_reset)
            #100;
        clock_runs = 1'b1;
        cycles(14);
        if ({det_en, rep_en, sw_det, sw_rep} !== 4'b1010) begin
            mode_faults++;
            $display("detector mode not reached: %b", {det_en, rep_en, sw_det, sw_rep});
        end
        #3.3 sel = 1'b1;
        cycles(8);
        if ({det_en, rep_en, sw_det, sw_rep} !== 4'b1101) begin
            mode_faults++;
            $display("replica mode not reached: %b", {det_en, rep_en, sw_det, sw_rep});
        end

        // RESET IN TEST MODE
        clock_runs = clock_in_reset;
        #9.4 set_reset(1'b0);
        cycles(6);
        #12.2 set_reset(1'b1);
        if (!clock_in_reset)
            #100;
        clock_runs = 1'b1;
        cycles(14);
        if ({det_en, rep_en, sw_det, sw_rep} !== 4'b1101) begin
            mode_faults++;
            $display("replica mode not reached after the reset: %b", {det_en, rep_en, sw_det, sw_rep});
        end

        $display("reset test, reset by %0s, clock %0s in reset: %0d samples, %0d unknown, %0d high in reset",
                 reset_by_en ? "EN" : "RST_N", clock_in_reset ? "running" : "stopped", samples,
                 unknowns, high_in_reset);
        $display("unknowns = %0d", unknowns);
        $display("high_in_reset = %0d", high_in_reset);
        $display("mode_faults = %0d", mode_faults);
        $finish;
    end

endmodule
