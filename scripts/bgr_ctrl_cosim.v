// ------------------------------------------------------------------------------
// bgr_ctrl_cosim.v   controller ports packed for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps its first vector element to the most significant bit, so the
// bits are packed in the pin order of the bgr_ctrl subcircuit.
module bgr_ctrl_cosim (
    input  wire [19:0] pins_in,
    output wire [11:0] pins_out
);

    wire [4:0] ptat_sel, fb_sel;
    wire [1:0] member;

    bgr_ctrl logic_core (
        .clk       (pins_in[19]),
        .en        (pins_in[18]),
        .core_ok   (pins_in[17]),
        .hot17     (pins_in[16]),
        .hot52     (pins_in[15]),
        .force_sel (pins_in[14:13]),
        .slope     (pins_in[12:9]),
        .step0     (pins_in[8:6]),
        .step1     (pins_in[5:3]),
        .step2     (pins_in[2:0]),
        .ptat_sel  (ptat_sel),
        .fb_sel    (fb_sel),
        .member    (member)
    );

    assign pins_out = {ptat_sel, fb_sel, member};

endmodule
