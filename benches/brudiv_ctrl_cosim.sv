`timescale 1ns/1ps

// the ivlng shim gives the first node of a d_cosim vector to its msb, and the
// instance lists its nodes in this order
//   pins_in  = {clk, rst_n, csb, sdi}
//   pins_out = {inj_en, en, trim[4:0]}
module brudiv_ctrl_cosim (
    input  wire [3:0] pins_in,
    output wire [6:0] pins_out
);

    brudiv_ctrl ctrl (
        .clk    (pins_in[3]),
        .rst_n  (pins_in[2]),
        .csb    (pins_in[1]),
        .sdi    (pins_in[0]),
        .inj_en (pins_out[6]),
        .en     (pins_out[5]),
        .trim   (pins_out[4:0])
    );

endmodule
