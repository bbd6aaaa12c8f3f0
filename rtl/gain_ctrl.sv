// Gain-leg and corner-trim control

module gain_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain,
    input  logic [2:0] trim,
    output logic [2:0] leg_on,
    output logic [2:0] trim_on
);

    // Every synchroniser flop resets to the reset codes, gain 3 (18 dB) and trim 3
    // (default capacitance), so the codes seen just after release are the ones that
    // reset selected.
    localparam logic [1:0] RESET_GAIN = 2'd3;
    localparam logic [2:0] RESET_TRIM = 3'd3;

    logic [4:0] pins_meta;
    logic [4:0] pins_sync;
    logic [4:0] pins_last;

    // synchronise gain and trim pins
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pins_meta <= {RESET_TRIM, RESET_GAIN};
            pins_sync <= {RESET_TRIM, RESET_GAIN};
            pins_last <= {RESET_TRIM, RESET_GAIN};
        end else begin
            pins_meta <= {trim, gain};
            pins_sync <= pins_meta;
            pins_last <= pins_sync;
        end
    end

    // decode to thermometer legs
    function automatic logic [2:0] legs_for(input logic [1:0] code);
        case (code)
            2'd3: legs_for = 3'b000;
            2'd2: legs_for = 3'b001;
            2'd1: legs_for = 3'b011;
            default: legs_for = 3'b111;
        endcase
    endfunction

    // Load both codes only when two successive synchronised samples of all five pins
    // agree, so pins that change a few ns apart never select a third code.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            leg_on <= 3'b000;
            trim_on <= RESET_TRIM;
        end else if (pins_sync == pins_last) begin
            leg_on <= legs_for(pins_sync[1:0]);
            trim_on <= pins_sync[4:2];
        end
    end

endmodule
