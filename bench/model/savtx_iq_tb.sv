// Savtx I/Q pair model over one coherently sampled complex tone.

`timescale 1ns / 1ps

module savtx_iq_tb #(
    parameter [8*1024-1:0] PARAMETERS_I = "savtx_dac_i.par",  // up to 1024 characters
    parameter [8*1024-1:0] PARAMETERS_Q = "savtx_dac_q.par",
    parameter real PHASE_OFFSET = 0.5     // tone phase in steps of 2 pi / POINTS
);

    localparam real PI = 3.141592653589793;
    localparam real PERIOD = 50.0;        // ns, 20 MS/s
    localparam int POINTS = 4096;         // samples in one record
    localparam int CYCLES = 205;          // odd, as in savtx_dac_tb: 1.001 MHz
    localparam real AHEAD = 0.1;          // ns, reading before the next falling edge
    // Outputs are read once a period, long after they settle, so the channels update every
    // 2.5 ns rather than every 0.25 ns; the record takes a tenth of the time.
    localparam real STEP = 2.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [6:0] code_i = '0;
    logic [6:0] code_q = '0;
    real        outp_i, outn_i, outp_q, outn_q;

    savtx_iq #(.PARAMETERS_I(PARAMETERS_I), .PARAMETERS_Q(PARAMETERS_Q), .STEP(STEP)) dut (
        .clk, .rst_n, .code_i, .code_q, .outp_i, .outn_i, .outp_q, .outn_q
    );

    always #(PERIOD / 2) clk = ~clk;

    // Codes are launched 1 ns after CLK's falling edge, as the modem does.
    task automatic launch(input int value_i, input int value_q);
        @(negedge clk);
        #1.0;
        code_i = 7'(value_i);
        code_q = 7'(value_q);
    endtask

    // The phase is reduced to one turn before the cosine is taken. The default offset of half a
    // step keeps every sample off the zero crossings, where 63.5 is a tie that rounds by the sign
    // of a residue near 1e-16 and differs between cos and sin, which leaves an image of its own.
    function automatic real phase(input int index);
        return 2.0 * PI * ((CYCLES * index) % POINTS + PHASE_OFFSET) / POINTS;
    endfunction

    function automatic int level(input real value);
        return $rtoi(63.5 + 63.5 * value + 0.5);
    endfunction

    integer file;

    initial begin
        launch(0, 0);
        launch(0, 0);
        rst_n = 1'b1;

        // TONE
        // A code launched after one falling edge reaches the cells at the next, so sample n is
        // read just before the second falling edge after its launch.
        file = $fopen("iq_tone.txt", "w");
        $fdisplay(file, "index differential_i differential_q");
        fork
            for (int index = 0; index < POINTS + 4; index++)
                launch(level($cos(phase(index % POINTS))), level($sin(phase(index % POINTS))));
            begin
                repeat (2) @(negedge clk);
                for (int index = 0; index < POINTS; index++) begin
                    #(PERIOD - AHEAD);
                    $fdisplay(file, "%0d %.9e %.9e", index, outp_i - outn_i, outp_q - outn_q);
                    @(negedge clk);
                end
            end
        join
        $fclose(file);
        $finish;
    end

endmodule
