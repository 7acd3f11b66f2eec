// Savtx I and Q channels on one clock, each channel with its own parameter file.

`timescale 1ns / 1ps

// Paths of up to 1024 characters, held as vectors because Icarus 13 cannot pass a string
// parameter on to an instance.
module savtx_iq #(
    parameter [8*1024-1:0] PARAMETERS_I = "savtx_dac_i.par",
    parameter [8*1024-1:0] PARAMETERS_Q = "savtx_dac_q.par",
    parameter real STEP = 0.25        // ns, output update interval of both channels
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] code_i,
    input  logic [6:0] code_q,
    output real        outp_i,
    output real        outn_i,
    output real        outp_q,
    output real        outn_q
);

    savtx_dac #(.PARAMETERS(PARAMETERS_I), .STEP(STEP)) channel_i (
        .clk, .rst_n, .code(code_i), .outp(outp_i), .outn(outn_i)
    );

    savtx_dac #(.PARAMETERS(PARAMETERS_Q), .STEP(STEP)) channel_q (
        .clk, .rst_n, .code(code_q), .outp(outp_q), .outn(outn_q)
    );

endmodule
