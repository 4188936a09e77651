// ==============================================================================
// ctrl_reset.sv   Known outputs of tolvan_ctrl with EN low and after EN rises
// ==============================================================================

`timescale 1ns / 1ps

module ctrl_reset;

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
    localparam int WIDTH = 29;
    typedef logic [WIDTH-1:0] outputs_t;

    // PD high, pairs off, selects low
    localparam outputs_t POWER_DOWN = {1'b1, 10'b01_0101_0101, 5'b00000, 5'b11111, 4'b0000, 4'b1111};

    string names [WIDTH];

    function automatic outputs_t observed();
        return {pd, on4a, on4a_b, on4b, on4b_b, on5, on5_b, on6, on6_b, on10, on10_b, f0_sel,
                f0_sel_b, q_sel, q_sel_b};
    endfunction

    // Output bits ever unknown or wrong
    outputs_t unknown = '0;
    outputs_t wrong   = '0;
    int       checks  = 0;

    // One look at every output bit
    task automatic check(string phase, logic disabled);
        outputs_t got = observed();

        checks++;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
            if (got[bit_index] !== 1'b0 && got[bit_index] !== 1'b1) begin
                if (!unknown[bit_index])
                    $display("unknown %s (%b) %s, mode=%b f0=%b q=%b", names[bit_index],
                             got[bit_index], phase, mode, f0, q);
                unknown[bit_index] = 1'b1;
            end else if (disabled && got[bit_index] !== POWER_DOWN[bit_index]) begin
                if (!wrong[bit_index])
                    $display("wrong %s (%b) %s, mode=%b f0=%b q=%b", names[bit_index],
                             got[bit_index], phase, mode, f0, q);
                wrong[bit_index] = 1'b1;
            end
        end
    endtask

    initial begin
        names[28] = "pd";
        names[27] = "on4a";
        names[26] = "on4a_b";
        names[25] = "on4b";
        names[24] = "on4b_b";
        names[23] = "on5";
        names[22] = "on5_b";
        names[21] = "on6";
        names[20] = "on6_b";
        names[19] = "on10";
        names[18] = "on10_b";
        for (int index = 0; index < 5; index++) begin
            names[13 + index] = $sformatf("f0_sel[%0d]", index);
            names[8 + index]  = $sformatf("f0_sel_b[%0d]", index);
        end
        for (int index = 0; index < 4; index++) begin
            names[4 + index] = $sformatf("q_sel[%0d]", index);
            names[index]     = $sformatf("q_sel_b[%0d]", index);
        end

        for (int code = 0; code < 8; code++)
            for (int frequency = 0; frequency < 32; frequency++)
                for (int quality = 0; quality < 16; quality++) begin
                    // Supply up, nothing driven
                    en   = 1'bx;
                    mode = 'x;
                    f0   = 'x;
                    q    = 'x;
                    #10;

                    // EN low alone
                    en = 1'b0;
                    #10;
                    check("with EN low and the other inputs unknown", 1'b1);

                    // Codes settle while disabled
                    mode = code[2:0];
                    f0   = frequency[4:0];
                    q    = quality[3:0];
                    #10;
                    check("with EN low and known codes", 1'b1);

                    // Enable
                    en = 1'b1;
                    #10;
                    check("after EN rises", 1'b0);
                end

        $display("checks = %0d", checks);
        $display("powerdown_errors = %0d", $countones(wrong));
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
