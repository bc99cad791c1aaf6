`timescale 1ns / 10ps

// scalar ports for d_cosim, which maps them in declaration order, inputs first
module tuner_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic tune,
    input  logic auto,
    input  logic pd,
    input  logic trim0,
    input  logic trim1,
    input  logic trim2,
    input  logic trim3,
    input  logic comp,
    output logic code0,
    output logic code1,
    output logic code2,
    output logic code3,
    output logic master_code0,
    output logic master_code1,
    output logic master_code2,
    output logic master_code3,
    output logic reset,
    output logic chop,
    output logic zero,
    output logic strobe,
    output logic rest,
    output logic done
);

    tuner controller (
        .clk(clk), .rst_n(rst_n), .tune(tune), .auto(auto), .pd(pd),
        .trim({trim3, trim2, trim1, trim0}), .comp(comp),
        .code({code3, code2, code1, code0}),
        .master_code({master_code3, master_code2, master_code1, master_code0}),
        .reset(reset), .chop(chop), .zero(zero), .strobe(strobe), .rest(rest), .done(done)
    );

endmodule
