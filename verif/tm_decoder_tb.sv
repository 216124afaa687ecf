// Self-checking testbench of tm_decoder against its reference model

`timescale 1ns / 1ps

module tm_decoder_tb;

    // The pull-downs live in tm_pulldown, so an open pin is a tri0 net here.
    tri0 TM0;
    tri0 TM1;
    logic drive = 1'b0;
    logic [1:0] code = 2'd0;

    assign TM0 = drive ? code[0] : 1'bz;
    assign TM1 = drive ? code[1] : 1'bz;

    wire [3:0] sel;
    wire [3:0] selb;

    tm_decoder dut (
        .TM0(TM0),
        .TM1(TM1),
        .SEL0(sel[0]),
        .SEL1(sel[1]),
        .SEL2(sel[2]),
        .SEL3(sel[3]),
        .SELB0(selb[0]),
        .SELB1(selb[1]),
        .SELB2(selb[2]),
        .SELB3(selb[3])
    );

    wire [3:0] expected_sel;
    wire [3:0] expected_selb;

    tm_decoder_model model (
        .code({TM1, TM0}),
        .sel(expected_sel),
        .selb(expected_selb)
    );

    int failures = 0;
    int unknown_outputs = 0;

    task automatic check(input string where);
        if (sel !== expected_sel) begin
            failures++;
            $display("mismatch %s at TM %b%b: SEL %b, model %b", where, TM1, TM0, sel, expected_sel);
        end
        if (selb !== expected_selb) begin
            failures++;
            $display("mismatch %s at TM %b%b: SELB %b, model %b", where, TM1, TM0, selb, expected_selb);
        end
        if ($isunknown(sel) || $countones(sel) != 1) begin
            failures++;
            $display("not one-hot %s at TM %b%b: SEL %b", where, TM1, TM0, sel);
        end
        if (selb !== ~sel) begin
            failures++;
            $display("not complementary %s at TM %b%b: SEL %b, SELB %b", where, TM1, TM0, sel, selb);
        end
    endtask

    task automatic sample(input string where);
        #1;
        // Icarus reports a concatenation as unknown even when it is not, so each vector is tested alone.
        if ($isunknown(sel) || $isunknown(selb)) begin
            unknown_outputs++;
            $display("unknown output %s at %0d ns: SEL %b, SELB %b", where, $time, sel, selb);
        end
    endtask

    task automatic apply(input logic [1:0] value);
        code = value;
        drive = 1'b1;
        #1;
    endtask

    initial begin
        // reset test, pins open from time zero
        repeat (4) sample("with TM open");
        if (sel !== 4'b0001) begin
            failures++;
            $display("open TM does not select OUT: SEL %b", sel);
        end

        for (int value = 0; value < 4; value++) begin
            code = value;
            drive = 1'b1;
            sample("with TM driven");
        end

        drive = 1'b0;
        repeat (2) sample("with TM released");
        if (sel !== 4'b0001) begin
            failures++;
            $display("released TM does not select OUT: SEL %b", sel);
        end

        // every code
        for (int value = 0; value < 4; value++) begin
            apply(value);
            check("for each code");
        end

        // every change between two codes
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                if (from != to) begin
                    apply(from);
                    check("before a change");
                    apply(to);
                    check($sformatf("after a change from %0d", from));
                end
            end
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
