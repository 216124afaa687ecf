// Test-mode decoder, one select line and its complement for each code {TM1, TM0}

module tm_decoder (
    input  logic TM0,
    input  logic TM1,
    output logic SEL0,
    output logic SEL1,
    output logic SEL2,
    output logic SEL3,
    output logic SELB0,
    output logic SELB1,
    output logic SELB2,
    output logic SELB3
);

    logic [1:0] code;
    logic [3:0] select;

    assign code = {TM1, TM0};

    always_comb begin
        case (code)
            2'd0: select = 4'b0001;
            2'd1: select = 4'b0010;
            2'd2: select = 4'b0100;
            2'd3: select = 4'b1000;
            default: select = 4'bxxxx;
        endcase
    end

    assign {SEL3, SEL2, SEL1, SEL0} = select;
    assign {SELB3, SELB2, SELB1, SELB0} = ~select;

endmodule
