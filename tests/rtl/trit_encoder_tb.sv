`timescale 1ns / 1ps

module trit_encoder_tb;

    logic clk = 1'b1;
    logic rst_n = 1'bx;
    logic qa, qa_n, qb, qb_n, dec_a, dec_b, ready;
    logic trit_pos, trit_neg, invalid;
    int passed = 0;
    int failed = 0;

    trit_encoder dut (.*);

    task automatic apply(input logic [6:0] bits);
        {qa, qa_n, qb, qb_n, dec_a, dec_b, ready} = bits;
        #10 clk = 1'b0;
        #10 clk = 1'b1;
    endtask

    task automatic expect_out(input string what, input logic pos, input logic neg, input logic inv);
        if (trit_pos === pos && trit_neg === neg && invalid === inv) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: got pos=%b neg=%b invalid=%b, want %b %b %b",
                     what, trit_pos, trit_neg, invalid, pos, neg, inv);
        end
    endtask

    // reference table
    function automatic logic [2:0] reference(input logic [6:0] bits);
        logic a, an, b, bn, da, db, up, flag;
        {a, an, b, bn, da, db, up} = bits;
        flag = (a & an) | (b & bn) | !da | !db | !up;
        if (flag) return 3'b100;
        if (a & b) return 3'b001;
        if (!a & !b) return 3'b010;
        return 3'b000;
    endfunction

    initial begin
        logic [2:0] want;

        {qa, qa_n, qb, qb_n, dec_a, dec_b, ready} = 7'b0;
        #1 rst_n = 1'b0;
        #4;
        expect_out("held in reset", 1'b0, 1'b0, 1'b1);
        rst_n = 1'b1;
        #5;

        // every input state
        for (int code = 0; code < 128; code++) begin
            apply(code[6:0]);
            want = reference(code[6:0]);
            expect_out($sformatf("state %07b", code[6:0]), want[0], want[1], want[2]);
        end

        // named cases
        apply(7'b10_10_11_1);
        expect_out("both above: +1", 1'b1, 1'b0, 1'b0);
        apply(7'b01_01_11_1);
        expect_out("both below: -1", 1'b0, 1'b1, 1'b0);
        apply(7'b10_01_11_1);
        expect_out("A above, B below: 0", 1'b0, 1'b0, 1'b0);
        apply(7'b01_10_11_1);
        expect_out("roles swapped, B above, A below: 0", 1'b0, 1'b0, 1'b0);
        apply(7'b11_10_11_1);
        expect_out("latch A both high", 1'b0, 1'b0, 1'b1);
        apply(7'b10_11_11_1);
        expect_out("latch B both high", 1'b0, 1'b0, 1'b1);
        apply(7'b10_10_01_1);
        expect_out("comparator A undecided", 1'b0, 1'b0, 1'b1);
        apply(7'b10_10_10_1);
        expect_out("comparator B undecided", 1'b0, 1'b0, 1'b1);
        apply(7'b10_10_11_0);
        expect_out("bias not ready, both above", 1'b0, 1'b0, 1'b1);
        apply(7'b01_01_11_0);
        expect_out("bias not ready, both below", 1'b0, 1'b0, 1'b1);

        // captured on the falling edge only
        apply(7'b10_10_11_1);
        {qa, qa_n, qb, qb_n, dec_a, dec_b, ready} = 7'b01_01_11_1;
        #10;
        expect_out("no capture while clock high", 1'b1, 1'b0, 1'b0);
        clk = 1'b0;
        #1;
        expect_out("capture at falling edge", 1'b0, 1'b1, 1'b0);
        {qa, qa_n, qb, qb_n, dec_a, dec_b, ready} = 7'b10_10_11_1;
        #9 clk = 1'b1;
        #1;
        expect_out("no capture at rising edge", 1'b0, 1'b1, 1'b0);

        // asynchronous reset
        rst_n = 1'b0;
        #1;
        expect_out("reset clears at once", 1'b0, 1'b0, 1'b1);

        $display("trit_encoder: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "trit_encoder bench failed");
        $finish;
    end

endmodule
