`timescale 1ns / 1ps

// the trim logic as d_cosim runs it in the analog benches
// d_cosim (ngspice 45) starts its record of each output from memory it never clears, and
// drops an output change that equals what that memory holds, so each output is driven high
// and then low before the logic takes over; after two opposite values the record is exact
module trim_sar_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       decide,
    input  logic       above,
    input  logic [6:0] fuse_in,
    output logic [5:0] code,
    output logic       busy,
    output logic       done,
    output logic [6:0] fuse,
    output logic       fused
);

    logic [5:0] logic_code;
    logic       logic_busy, logic_done, logic_fused;
    logic [6:0] logic_fuse;
    logic [1:0] priming;

    trim_sar logic_core (
        .clk, .rst_n, .start, .decide, .above, .fuse_in,
        .code(logic_code), .busy(logic_busy), .done(logic_done), .fuse(logic_fuse), .fused(logic_fused)
    );

    initial begin
        priming = 2'd0;
        #0.1 priming = 2'd1;
        #0.1 priming = 2'd2;
        #0.1 priming = 2'd3;
    end

    always_comb begin
        case (priming)
            2'd1: {code, busy, done, fuse, fused} = '1;
            2'd2: {code, busy, done, fuse, fused} = '0;
            default: {code, busy, done, fuse, fused} = {logic_code, logic_busy, logic_done, logic_fuse, logic_fused};
        endcase
    end

endmodule
