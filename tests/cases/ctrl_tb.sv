`timescale 1ns / 1ps

module ctrl_tb;

    localparam real HALF_PERIOD = 15.625;  // 32 MHz

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n;
    logic en = 1'b1;
    logic test_en = 1'b0;
    logic sel = 1'b0;
    logic det_en, rep_en, sw_det, sw_rep;

    int edge_count = 0;
    int checks = 0;
    int failures = 0;
    int det_en_on, det_en_off, rep_en_on, rep_en_off;
    int sw_det_on, sw_det_off, sw_rep_on, sw_rep_off;

    lna_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .TEST_EN(test_en), .SEL(sel),
        .DET_EN(det_en), .REP_EN(rep_en), .SW_DET(sw_det), .SW_REP(sw_rep)
    );

    always #HALF_PERIOD if (clock_on) clk = ~clk;
    always @(posedge clk) edge_count = edge_count + 1;

    // EDGE LOG: the clock edge that moved each output
    always @(posedge det_en) det_en_on = edge_count;
    always @(negedge det_en) det_en_off = edge_count;
    always @(posedge rep_en) rep_en_on = edge_count;
    always @(negedge rep_en) rep_en_off = edge_count;
    always @(posedge sw_det) sw_det_on = edge_count;
    always @(negedge sw_det) sw_det_off = edge_count;
    always @(posedge sw_rep) sw_rep_on = edge_count;
    always @(negedge sw_rep) sw_rep_off = edge_count;

    // NEVER BOTH SWITCHES
    always @(sw_det or sw_rep)
        if (sw_det === 1'b1 && sw_rep === 1'b1) begin
            failures++;
            $display("FAIL both switches closed at %0t", $time);
        end

    task automatic check(input string what, input int got, input int want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: got %0d, want %0d", what, got, want);
        end
    endtask

    task automatic check_outputs(input string what, input logic [3:0] want);
        checks++;
        if ({det_en, rep_en, sw_det, sw_rep} !== want) begin
            failures++;
            $display("FAIL %s: DET_EN REP_EN SW_DET SW_REP = %b, want %b",
                     what, {det_en, rep_en, sw_det, sw_rep}, want);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #5;
    endtask

    // inputs move mid-cycle, as from an asynchronous source
    task automatic drive(input logic new_test, input logic new_sel, output int edge_before);
        @(negedge clk);
        test_en = new_test;
        sel = new_sel;
        edge_before = edge_count;
    endtask

    int start;

    initial begin
        // RESET: outputs low and known while inputs move
        #1 rst_n = 1'b0;
        test_en = 1'b1;
        sel = 1'b1;
        #3;
        check_outputs("in reset", 4'b0000);
        cycles(4);
        check_outputs("in reset, clocked, test inputs high", 4'b0000);
        test_en = 1'b0;
        sel = 1'b0;
        cycles(2);
        @(negedge clk) rst_n = 1'b1;
        cycles(4);
        check_outputs("normal mode after reset", 4'b0000);

        // DETECTOR: enable three edges after the pin, switch eight cycles later
        drive(1'b1, 1'b0, start);
        cycles(14);
        check("DET_EN on after TEST_EN (edges)", det_en_on - start, 3);
        check("SW_DET warm-up (cycles)", sw_det_on - det_en_on, 8);
        check_outputs("detector mode", 4'b1010);

        // SELECT REPLICA: detector opens at once, replica closes two cycles later
        drive(1'b1, 1'b1, start);
        cycles(8);
        check("SW_DET off after SEL (edges)", sw_det_off - start, 3);
        check("REP_EN on with SW_DET off", rep_en_on, sw_det_off);
        check("SW_REP break-before-make (cycles)", sw_rep_on - sw_det_off, 2);
        check_outputs("replica mode", 4'b1101);

        // SELECT DETECTOR: replica opens, its enable drops as the detector closes
        drive(1'b1, 1'b0, start);
        cycles(8);
        check("SW_REP off after SEL (edges)", sw_rep_off - start, 3);
        check("SW_DET break-before-make (cycles)", sw_det_on - sw_rep_off, 2);
        check("REP_EN off (cycles)", rep_en_off - sw_rep_off, 2);
        check_outputs("detector mode again", 4'b1010);

        // TEST OFF: switch opens at once, enables two cycles later
        drive(1'b0, 1'b0, start);
        cycles(8);
        check("SW_DET off after TEST_EN (edges)", sw_det_off - start, 3);
        check("DET_EN off after switch (cycles)", det_en_off - sw_det_off, 2);
        check_outputs("normal mode", 4'b0000);

        // REPLICA FROM NORMAL: both enables at once, replica switch after the warm-up
        drive(1'b1, 1'b1, start);
        cycles(14);
        check("REP_EN on with DET_EN", rep_en_on, det_en_on);
        check("SW_REP warm-up (cycles)", sw_rep_on - det_en_on, 8);
        check_outputs("replica mode from normal", 4'b1101);
        drive(1'b0, 1'b1, start);
        cycles(8);
        check("SW_REP off after TEST_EN (edges)", sw_rep_off - start, 3);
        check("REP_EN off after switch (cycles)", rep_en_off - sw_rep_off, 2);
        check("DET_EN off with REP_EN", det_en_off, rep_en_off);
        check_outputs("normal mode from replica", 4'b0000);

        // SELECT DURING WARM-UP: the detector still gets its full warm-up
        drive(1'b1, 1'b1, start);
        cycles(5);
        drive(1'b1, 1'b0, start);
        cycles(12);
        check("SW_DET after warm-up with SEL change (cycles)", sw_det_on - det_en_on, 8);
        check("SW_REP stayed open", sw_rep_on < det_en_on, 1);
        check_outputs("detector mode after SEL in warm-up", 4'b1010);

        // NO CLOCK: state holds while the pins move
        clock_on = 1'b0;
        #1000;
        test_en = 1'b0;
        sel = 1'b1;
        #1000;
        check_outputs("no clock holds detector mode", 4'b1010);
        test_en = 1'b1;
        sel = 1'b0;
        #100;
        clock_on = 1'b1;
        cycles(4);

        // RESET IN TEST MODE: outputs drop without a clock edge
        clock_on = 1'b0;
        #100;
        rst_n = 1'b0;
        #1;
        check_outputs("asynchronous reset from test mode", 4'b0000);
        #100;
        clock_on = 1'b1;
        cycles(4);
        check_outputs("reset held, clocked", 4'b0000);

        // RELEASE WITH TEST_EN HIGH: detector mode enters as from TEST_EN rising
        @(negedge clk) rst_n = 1'b1;
        start = edge_count;
        cycles(14);
        check("DET_EN on after RST_N (edges)", det_en_on - start, 3);
        check_outputs("detector mode after the release", 4'b1010);

        // POWER-DOWN IN TEST MODE: EN low drops the outputs without a clock edge
        clock_on = 1'b0;
        #100;
        en = 1'b0;
        #1;
        check_outputs("asynchronous reset by EN from test mode", 4'b0000);
        #100;
        clock_on = 1'b1;
        cycles(4);
        check_outputs("EN low held, clocked", 4'b0000);

        // EN RISING WITH TEST_EN HIGH: the mode enters again from reset
        @(negedge clk) en = 1'b1;
        start = edge_count;
        cycles(14);
        check("DET_EN on after EN (edges)", det_en_on - start, 3);
        check("SW_DET warm-up after EN (cycles)", sw_det_on - det_en_on, 8);
        check_outputs("detector mode after EN", 4'b1010);

        // EN PULSE OF 5 NS BETWEEN EDGES: a reset all the same
        @(negedge clk);
        #3 en = 1'b0;
        #1;
        check_outputs("outputs low in a short EN pulse", 4'b0000);
        #4 en = 1'b1;
        start = edge_count;
        cycles(14);
        check("DET_EN on after the EN pulse (edges)", det_en_on - start, 3);
        check_outputs("detector mode after the EN pulse", 4'b1010);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #20000;
        $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
