// Real-number model of the Savtx DAC: unit currents into two resistive loads, one pole after each retiming edge.

`timescale 1ns / 1ps

module savtx_dac #(
    // Icarus 13 cannot pass a string parameter on to an instance, so the path is untyped and a
    // parent hands it down as a wide vector whose leading zero bytes %0s and $fopen skip.
    parameter PARAMETERS = "savtx_dac.par",
    parameter real DCLK_DELAY = 3.0,  // ns, CLK to the decoder's clock through the delay cells
    parameter real STEP = 0.25        // ns, output update interval
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] code,
    output real        outp,
    output real        outn
);

    localparam int ROWS = 8;
    localparam int COLUMNS = 16;
    localparam int UNITS = ROWS * COLUMNS - 1;

    // PARAMETERS FROM THE TRANSISTORS
    real unit_current [0:UNITS-1];  // A, each unit read at code 127 with OUTP at read_voltage
    real read_voltage;              // V
    real conductance;               // S, output conductance of one unit
    real load_p;                    // ohm
    real load_n;                    // ohm
    real tau;                       // ns, output time constant
    real delay;                     // ns, retiming edge to the start of the output's move

    initial begin : read_parameters
        integer file, count, index, found;
        string name;
        real value;

        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "savtx_dac: cannot read %0s", PARAMETERS);
        found = 0;
        while ($fscanf(file, "%s", name) == 1) begin
            if (name == "unit") begin
                count = $fscanf(file, "%d %e", index, value);
                if (count != 2 || index < 0 || index >= UNITS)
                    $fatal(1, "savtx_dac: bad unit line in %0s", PARAMETERS);
                unit_current[index] = value;
                found = found + 1;
            end else begin
                count = $fscanf(file, "%e", value);
                if (count != 1) $fatal(1, "savtx_dac: no value for %s in %0s", name, PARAMETERS);
                if (name == "read_voltage") read_voltage = value;
                else if (name == "conductance") conductance = value;
                else if (name == "load_p") load_p = value;
                else if (name == "load_n") load_n = value;
                else if (name == "tau") tau = value * 1e9;
                else if (name == "delay") delay = value * 1e9;
                else $fatal(1, "savtx_dac: unknown parameter %s in %0s", name, PARAMETERS);
                found = found + 1;
            end
        end
        $fclose(file);
        if (found != UNITS + 6)
            $fatal(1, "savtx_dac: %0s holds %0d of %0d values", PARAMETERS, found, UNITS + 6);
    end

    // DECODER
    // The RTL itself, on CLK delayed by the delay cells.
    logic        dclk;
    logic [7:1]  rt;
    logic [15:1] ct;

    assign #(DCLK_DELAY) dclk = clk;

    savtx_decoder decoder (.clk(dclk), .rst_n(rst_n), .code(code), .rt(rt), .ct(ct));

    // LOCAL DECODE
    // Cell k = 16 r + c is on when the row below it is full (RB), or when its own row is reached
    // (RA) and the column line after it is set (CB). Row 0 reads RA = 1, row 7 RB = 0, column 15
    // CB = 0, as the switch array is wired.
    logic [8:0]  row_line;
    logic [16:0] column_line;
    logic [UNITS-1:0] decoded;

    assign row_line = {1'b0, rt, 1'b1};
    assign column_line = {1'b0, ct, 1'b0};

    always_comb begin
        for (int k = 0; k < UNITS; k++)
            decoded[k] = row_line[k / COLUMNS + 1]
                         | (row_line[k / COLUMNS] & column_line[k % COLUMNS + 1]);
    end

    // RETIMING LATCHES
    // Transparent while CLK is low, so every cell moves at the falling edge.
    logic [UNITS-1:0] steered;

    always_latch
        if (!clk) steered = decoded;

    // SETTLED OUTPUTS
    // Each unit gives I_k - G (V - read_voltage) into the side it is steered to, so a side with n
    // units and their sum S settles at V = R (S + n G read_voltage) / (1 + n G R).
    function automatic real side_voltage(input real load, input real current_sum, input int units);
        return load * (current_sum + units * conductance * read_voltage)
               / (1.0 + units * conductance * load);
    endfunction

    real settled_p, settled_n;

    always @(steered) begin : settle
        real sum_p, sum_n;
        int units_p, units_n;
        sum_p = 0.0;
        sum_n = 0.0;
        units_p = 0;
        units_n = 0;
        for (int k = 0; k < UNITS; k++) begin
            if (steered[k]) begin
                sum_p += unit_current[k];
                units_p++;
            end else begin
                sum_n += unit_current[k];
                units_n++;
            end
        end
        settled_p = side_voltage(load_p, sum_p, units_p);
        settled_n = side_voltage(load_n, sum_n, units_n);
    end

    // ONE POLE
    // The target moves a fixed delay after the steering changes; the output then approaches it
    // with one time constant from wherever it was.
    real moved_p, moved_n;
    real target_p = 0.0, target_n = 0.0;
    real start_p = 0.0, start_n = 0.0;
    realtime start_time = 0.0;

    function automatic real response(input real target, input real start, input realtime now);
        return target + (start - target) * $exp(-(now - start_time) / tau);
    endfunction

    always @(settled_p or settled_n) begin
        moved_p <= #(delay) settled_p;
        moved_n <= #(delay) settled_n;
    end

    always @(moved_p or moved_n) begin
        start_p = response(target_p, start_p, $realtime);
        start_n = response(target_n, start_n, $realtime);
        start_time = $realtime;
        target_p = moved_p;
        target_n = moved_n;
    end

    always begin
        #(STEP);
        outp = response(target_p, start_p, $realtime);
        outn = response(target_n, start_n, $realtime);
    end

endmodule
