`timescale 1ps / 1ps

// replays the encoder inputs of a transient, given as "time_ps input level"
// lines in time order, and writes "time_ps trit_pos trit_neg invalid" at every
// change of the registered outputs
module trit_encoder_replay;

    logic clk, rst_n, qa, qa_n, qb, qb_n, dec_a, dec_b, ready;
    logic trit_pos, trit_neg, invalid;

    string stimulus_path, outputs_path;
    int stimulus, outputs, fields, line, input_index;
    longint at;
    logic [31:0] level;

    trit_encoder encoder (.*);

    always @(trit_pos or trit_neg or invalid)
        if (outputs != 0) $fstrobe(outputs, "%0d %b %b %b", $time, trit_pos, trit_neg, invalid);

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus file given");
        if (!$value$plusargs("outputs=%s", outputs_path)) $fatal(1, "no +outputs file given");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "cannot read %s", stimulus_path);
        outputs = $fopen(outputs_path, "w");
        if (outputs == 0) $fatal(1, "cannot write %s", outputs_path);

        line = 0;
        forever begin
            fields = $fscanf(stimulus, "%d %d %d\n", at, input_index, level);
            if (fields == -1) break;
            line++;
            if (fields != 3 || $isunknown({at, input_index, level}))
                $fatal(1, "%s:%0d: not a stimulus line", stimulus_path, line);
            if (at < $time) $fatal(1, "%s:%0d: time runs backwards", stimulus_path, line);
            if (level > 1) $fatal(1, "%s:%0d: level is not 0 or 1", stimulus_path, line);
            #(at - $time);
            case (input_index)
                0: clk = level[0];
                1: rst_n = level[0];
                2: qa = level[0];
                3: qa_n = level[0];
                4: qb = level[0];
                5: qb_n = level[0];
                6: dec_a = level[0];
                7: dec_b = level[0];
                8: ready = level[0];
                default: $fatal(1, "%s:%0d: no input %0d", stimulus_path, line, input_index);
            endcase
        end
        if (line == 0) $fatal(1, "%s: no stimulus", stimulus_path);

        #1000;
        $fclose(outputs);
        $display("replayed %0d events", line);
        $finish;
    end

endmodule
