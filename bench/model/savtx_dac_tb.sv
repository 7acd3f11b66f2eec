// Savtx model over all 128 codes and over a coherently sampled sine.

`timescale 1ns / 1ps

module savtx_dac_tb;

    localparam real PERIOD = 50.0;      // ns, 20 MS/s
    localparam int HOLD = 4;            // periods each static code is held
    localparam int POINTS = 4096;       // samples in one record of the tone
    localparam int CYCLES = 205;        // odd, so every sample lands on a new phase: 1.001 MHz
    localparam int AVERAGE = 50;        // output readings averaged over one period

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [6:0] code = '0;
    real        outp, outn;

    savtx_dac dut (.clk, .rst_n, .code, .outp, .outn);

    always #(PERIOD / 2) clk = ~clk;

    // Codes are launched 1 ns after CLK's falling edge, as the modem does.
    task automatic launch(input int value);
        @(negedge clk);
        #1.0;
        code = 7'(value);
    endtask

    // Mean of the differential output over the next period, read every 1 ns.
    task automatic period_mean(output real mean);
        real sum = 0.0;
        repeat (AVERAGE) begin
            #(PERIOD / AVERAGE);
            sum += outp - outn;
        end
        mean = sum / AVERAGE;
    endtask

    function automatic int tone_code(input int index);
        real phase = 2.0 * 3.14159265358979 * CYCLES * index / POINTS;
        return $rtoi(63.5 + 63.5 * $sin(phase) + 0.5);
    endfunction

    integer file;
    real mean;

    initial begin
        launch(0);
        launch(0);
        rst_n = 1'b1;

        // STATIC TRANSFER
        // Each code is read over the last period before the next one reaches the cells.
        file = $fopen("model_static.txt", "w");
        $fdisplay(file, "code differential");
        for (int value = 0; value < 128; value++) begin
            launch(value);
            repeat (HOLD - 1) @(negedge clk);
            @(negedge clk);
            period_mean(mean);
            $fdisplay(file, "%0d %.9e", value, mean);
        end
        $fclose(file);

        // TONE
        file = $fopen("model_tone.txt", "w");
        $fdisplay(file, "sample differential");
        fork
            for (int index = 0; index < POINTS + 8; index++)
                launch(tone_code(index % POINTS));
            begin
                repeat (4) @(negedge clk);
                for (int index = 0; index < POINTS; index++) begin
                    period_mean(mean);
                    $fdisplay(file, "%0d %.9e", index, mean);
                end
            end
        join
        $fclose(file);
        $finish;
    end

endmodule
