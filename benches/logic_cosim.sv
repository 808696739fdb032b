// Control logic with its pins gathered into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module lna_ctrl_cosim (
    input  logic [4:0] pins_in,   // CLK RST_N EN TEST_EN SEL, first listed node is bit 4
    output logic [3:0] pins_out   // DET_EN REP_EN SW_DET SW_REP
);

    lna_ctrl ctrl (
        .CLK(pins_in[4]), .RST_N(pins_in[3]), .EN(pins_in[2]), .TEST_EN(pins_in[1]), .SEL(pins_in[0]),
        .DET_EN(pins_out[3]), .REP_EN(pins_out[2]), .SW_DET(pins_out[1]), .SW_REP(pins_out[0])
    );

endmodule
