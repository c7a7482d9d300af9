`timescale 1ns / 1ps

// d_cosim hands over one vector each way, first list element as the top bit
module trit_encoder_cosim (
    input  logic [8:0] din,
    output logic [2:0] dout
);

    trit_encoder encoder (
        .clk     (din[8]),
        .rst_n   (din[7]),
        .qa      (din[6]),
        .qa_n    (din[5]),
        .qb      (din[4]),
        .qb_n    (din[3]),
        .dec_a   (din[2]),
        .dec_b   (din[1]),
        .ready   (din[0]),
        .trit_pos(dout[2]),
        .trit_neg(dout[1]),
        .invalid (dout[0])
    );

endmodule
