// Savtx decoder against a reference thermometer decode over all 128 codes.

`timescale 1ns / 1ps

module savtx_decoder_tb;

    localparam real PERIOD = 50.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [6:0]  code = '0;
    logic [7:1]  rt;
    logic [15:1] ct;

    int failures = 0;
    int checks = 0;
    logic [21:0] expected = '0;

    savtx_decoder dut (.clk, .rst_n, .code, .rt, .ct);

    always #(PERIOD / 2) clk = ~clk;

    // REFERENCE
    // Row r and column c of a code set the r and c lowest line bits.
    function automatic logic [21:0] reference(input int value);
        logic [15:1] columns;
        logic [7:1]  rows;
        columns = 15'((32'd1 << (value % 16)) - 1);
        rows = 7'((32'd1 << (value / 16)) - 1);
        return {columns, rows};
    endfunction

    task automatic compare(input string where, input logic [21:0] want);
        checks++;
        if ({ct, rt} !== want) begin
            failures++;
            $display("mismatch %s code %0d: ct %b rt %b, want ct %b rt %b",
                     where, code, ct, rt, want[21:7], want[6:0]);
        end
    endtask

    // Codes change on the falling edge, as the modem launches them. The outputs must hold the
    // previous code until the rising edge and show the new one after it.
    task automatic apply(input int value);
        @(negedge clk);
        #1 code = 7'(value);
        #(PERIOD / 2 - 2) compare("before the edge", expected);
        @(posedge clk);
        #1 expected = reference(value);
        compare("after the edge", expected);
    endtask

    int order[128];
    int seed = 12345;
    int pick;
    int swap;

    initial begin
        // RESET
        code = 7'd127;
        repeat (2) @(posedge clk);
        #1 compare("in reset", '0);
        @(negedge clk);
        rst_n = 1'b1;
        code = '0;

        // ASCENDING AND DESCENDING
        for (int value = 0; value < 128; value++)
            apply(value);
        for (int value = 127; value >= 0; value--)
            apply(value);

        // SHUFFLED, FIXED SEED
        foreach (order[i])
            order[i] = i;
        for (int i = 127; i > 0; i--) begin
            pick = $unsigned($random(seed)) % (i + 1);
            swap = order[i];
            order[i] = order[pick];
            order[pick] = swap;
        end
        foreach (order[i])
            apply(order[i]);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
