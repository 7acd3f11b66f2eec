// Row and column thermometer decoder for the Savtx unit array.

module savtx_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  code,
    output logic [7:1]  rt,
    output logic [15:1] ct
);

    logic [2:0]  row;
    logic [3:0]  column;
    logic [7:1]  rt_next;
    logic [15:1] ct_next;

    assign row = code[6:4];
    assign column = code[3:0];

    // THERMOMETER DECODE
    always_comb begin
        for (int j = 1; j <= 7; j++)
            rt_next[j] = (row >= 3'(j));
        for (int j = 1; j <= 15; j++)
            ct_next[j] = (column >= 4'(j));
    end

    // OUTPUT REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rt <= '0;
            ct <= '0;
        end else begin
            rt <= rt_next;
            ct <= ct_next;
        end
    end

endmodule
