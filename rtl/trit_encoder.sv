`timescale 1ns / 1ps

module trit_encoder (
    input  logic clk,
    input  logic rst_n,
    input  logic qa,
    input  logic qa_n,
    input  logic qb,
    input  logic qb_n,
    input  logic dec_a,
    input  logic dec_b,
    input  logic ready,
    output logic trit_pos,
    output logic trit_neg,
    output logic invalid
);

    logic both_high;
    logic undecided;
    logic flag;

    // a latch reads both-high only while its comparator drove both outputs low
    assign both_high = (qa & qa_n) | (qb & qb_n);
    assign undecided = ~dec_a | ~dec_b;
    assign flag      = both_high | undecided | ~ready;

    // the latches hold through reset, so the falling edge sees settled decisions
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trit_pos <= 1'b0;
            trit_neg <= 1'b0;
            invalid  <= 1'b1;
        end else begin
            trit_pos <= ~flag & qa & qb;
            trit_neg <= ~flag & ~qa & ~qb;
            invalid  <= flag;
        end
    end

endmodule
