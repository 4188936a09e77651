// ==============================================================================
// tolvan_ctrl.sv   Mode decode and code buffers
// ==============================================================================

module tolvan_ctrl (
    input  logic       en,
    input  logic [2:0] mode,
    input  logic [4:0] f0,
    input  logic [3:0] q,
    output logic       pd,
    output logic       on4a,
    output logic       on4a_b,
    output logic       on4b,
    output logic       on4b_b,
    output logic       on5,
    output logic       on5_b,
    output logic       on6,
    output logic       on6_b,
    output logic       on10,
    output logic       on10_b,
    output logic [4:0] f0_sel,
    output logic [4:0] f0_sel_b,
    output logic [3:0] q_sel,
    output logic [3:0] q_sel_b
);

    // Mode codes
    localparam logic [2:0] MODE_HP    = 3'd1;
    localparam logic [2:0] MODE_BP    = 3'd2;
    localparam logic [2:0] MODE_NOTCH = 3'd3;
    localparam logic [2:0] MODE_AP    = 3'd4;

    // Pair enables ON4A ON4B ON5 ON6 ON10, LP for every other code
    logic [4:0] pairs;

    always_comb begin
        case (mode)
            MODE_HP:    pairs = 5'b10010;
            MODE_BP:    pairs = 5'b10000;
            MODE_NOTCH: pairs = 5'b10111;
            MODE_AP:    pairs = 5'b11111;
            default:    pairs = 5'b00100;
        endcase
    end

    // EN low: PD high to turn the bias off, every pair open, selects at code 0
    assign pd     = ~en;
    assign on4a   = en & pairs[4];
    assign on4b   = en & pairs[3];
    assign on5    = en & pairs[2];
    assign on6    = en & pairs[1];
    assign on10   = en & pairs[0];
    assign on4a_b = ~on4a;
    assign on4b_b = ~on4b;
    assign on5_b  = ~on5;
    assign on6_b  = ~on6;
    assign on10_b = ~on10;

    assign f0_sel   = en ? f0 : 5'd0;
    assign f0_sel_b = ~f0_sel;
    assign q_sel    = en ? q : 4'd0;
    assign q_sel_b  = ~q_sel;

endmodule
