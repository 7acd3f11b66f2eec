// Savtx decoder reset from an unknown state and unknown inputs.

`timescale 1ns / 1ps

module savtx_decoder_reset_tb;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic [6:0]  code = 'x;
    logic [7:1]  rt;
    logic [15:1] ct;

    int unknown_bits = 0;

    savtx_decoder dut (.clk, .rst_n, .code, .rt, .ct);

    function automatic int count_unknown(input logic [21:0] value);
        int count = 0;
        foreach (value[i])
            if ($isunknown(value[i]))
                count++;
        return count;
    endfunction

    task automatic check(input string where);
        int count = count_unknown({ct, rt});
        unknown_bits += count;
        if (count > 0 || {ct, rt} != '0)
            $display("%s: ct %b rt %b", where, ct, rt);
    endtask

    initial begin
        // UNKNOWN START
        // Clock and code stay unknown while reset is asserted, so only the reset can clear the flops.
        #10;
        // A known start would hide a missing reset, so the test cannot judge one.
        if (count_unknown({ct, rt}) != 22)
            $fatal(1, "outputs known before reset: ct %b rt %b", ct, rt);
        rst_n = 1'b0;
        #1 check("reset asserted");

        // CLOCK UNDER RESET
        clk = 1'b0;
        repeat (4) begin
            #25 clk = 1'b1;
            #1 check("clock edge under reset");
            #24 clk = 1'b0;
        end

        // RELEASE
        code = 7'd0;
        #5 rst_n = 1'b1;
        #20 clk = 1'b1;
        #1 check("first edge after release");

        $display("unknown_bits = %0d", unknown_bits);
        if (unknown_bits > 0)
            $fatal(1, "decoder outputs unknown after reset");
        $finish;
    end

endmodule
