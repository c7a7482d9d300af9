`timescale 1ns / 1ps

// d_cosim hands over one vector each way, first list element as the top bit
module trit_encoder_cosim (
    input  logic [7:0] din,
    output logic [2:0] dout
);

    trit_encoder encoder (
        .clk     (din[7]),
        .rst_n   (din[6]),
        .qa      (din[5]),
        .qa_n    (din[4]),
        .qb      (din[3]),
        .qb_n    (din[2]),
        .dec_a   (din[1]),
        .dec_b   (din[0]),
        .trit_pos(dout[2]),
        .trit_neg(dout[1]),
        .invalid (dout[0])
    );

endmodule
