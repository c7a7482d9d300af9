`timescale 1ns / 1ps

module trit_encoder_reset_tb;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic qa = 1'bx, qa_n = 1'bx, qb = 1'bx, qb_n = 1'bx, dec_a = 1'bx, dec_b = 1'bx, ready = 1'bx;
    logic trit_pos, trit_neg, invalid;
    int unknown = 0;

    trit_encoder dut (.*);

    // reset alone, with every other input unknown, must define every output
    initial begin
        #1 rst_n = 1'b0;
        #5;
        if ($isunknown(trit_pos)) unknown++;
        if ($isunknown(trit_neg)) unknown++;
        if ($isunknown(invalid)) unknown++;
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
