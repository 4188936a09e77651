// ==============================================================================
// ctrl_sim.sv   Every input vector of tolvan_ctrl against the decode
// ==============================================================================

`timescale 1ns / 1ps

module ctrl_sim;

    logic       en;
    logic [2:0] mode;
    logic [4:0] f0;
    logic [3:0] q;

    wire        pd;
    wire        on4a, on4a_b, on4b, on4b_b, on5, on5_b, on6, on6_b, on10, on10_b;
    wire  [4:0] f0_sel, f0_sel_b;
    wire  [3:0] q_sel, q_sel_b;

    tolvan_ctrl dut (.*);

    // Outputs packed in port order
    typedef logic [28:0] outputs_t;

    function automatic outputs_t expected(logic enable, logic [2:0] code, logic [4:0] frequency,
                                          logic [3:0] quality);
        logic [4:0] pairs;
        logic [4:0] frequency_select;
        logic [3:0] quality_select;

        // ON4A ON4B ON5 ON6 ON10 by mode
        case (code)
            3'd1:    pairs = 5'b10010;
            3'd2:    pairs = 5'b10000;
            3'd3:    pairs = 5'b10111;
            3'd4:    pairs = 5'b11111;
            default: pairs = 5'b00100;
        endcase

        if (!enable) begin
            pairs            = 5'b00000;
            frequency_select = 5'd0;
            quality_select   = 4'd0;
        end else begin
            frequency_select = frequency;
            quality_select   = quality;
        end

        return {!enable, pairs[4], !pairs[4], pairs[3], !pairs[3], pairs[2], !pairs[2],
                pairs[1], !pairs[1], pairs[0], !pairs[0], frequency_select, ~frequency_select,
                quality_select, ~quality_select};
    endfunction

    function automatic outputs_t observed();
        return {pd, on4a, on4a_b, on4b, on4b_b, on5, on5_b, on6, on6_b, on10, on10_b, f0_sel,
                f0_sel_b, q_sel, q_sel_b};
    endfunction

    int vectors  = 0;
    int failures = 0;

    initial begin
        outputs_t want, got;

        for (int enable = 0; enable < 2; enable++)
            for (int code = 0; code < 8; code++)
                for (int frequency = 0; frequency < 32; frequency++)
                    for (int quality = 0; quality < 16; quality++) begin
                        en   = enable[0];
                        mode = code[2:0];
                        f0   = frequency[4:0];
                        q    = quality[3:0];
                        #10;

                        want = expected(en, mode, f0, q);
                        got  = observed();
                        vectors++;
                        // An unknown bit counts as a mismatch
                        if (got !== want) begin
                            failures++;
                            if (failures <= 10)
                                $display("mismatch en=%b mode=%0d f0=%0d q=%0d got %b want %b",
                                         en, mode, f0, q, got, want);
                        end
                    end

        $display("vectors = %0d", vectors);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
