// Savtx decoder with one input and one output vector for d_cosim.

module savtx_decoder_cosim (
    input  logic [8:0]  in,   // {clk, rst_n, code[6:0]}
    output logic [21:0] out   // {ct[15:1], rt[7:1]}
);

    savtx_decoder decoder (
        .clk   (in[8]),
        .rst_n (in[7]),
        .code  (in[6:0]),
        .rt    (out[6:0]),
        .ct    (out[21:7])
    );

endmodule
