// SAR control, one channel

module sar_ctrl (
    input  logic       rst_n,
    input  logic       phi,
    input  logic       capture,
    input  logic       outp,
    input  logic       outn,
    output logic [6:0] set,
    output logic [6:0] clr,
    output logic       stop,
    output logic [7:0] code
);

    logic       clear;
    logic       valid;
    logic [7:0] pointer;
    logic       done;
    logic [7:0] ones;
    logic [7:1] zeros;
    logic       armed;

    // Clear in reset and while phi samples
    assign clear = phi | !rst_n;
    assign valid = outp | outn;

    // Point at the bit under comparison, MSB first, and mark the LSB done
    always_ff @(posedge valid or posedge clear) begin
        if (clear) begin
            pointer <= 8'b1000_0000;
            done    <= 1'b0;
        end else begin
            pointer <= pointer >> 1;
            done    <= done | pointer[0];
        end
    end

    // Store each decision from the pointer, never from outp or outn.
    // The pointer shifts on valid, which is outp or outn through one more
    // gate, so its new value arrives an OR delay and a clock-to-output
    // delay after the edge that these registers take. Keep the outp and
    // outn clock nets no slower than valid's, or that order is lost.
    always_ff @(posedge outp or posedge clear) begin
        if (clear) ones <= 8'b0;
        else       ones <= ones | pointer;
    end

    always_ff @(posedge outn or posedge clear) begin
        if (clear) zeros <= 7'b0;
        else       zeros <= zeros | pointer[7:1];
    end

    assign set = ones[7:1];
    assign clr = zeros;

    // Arm on the first sampling window after reset. Until then the DAC
    // holds no sample, so the comparator is held and no code is taken.
    always_ff @(posedge phi or negedge rst_n) begin
        if (!rst_n) armed <= 1'b0;
        else        armed <= 1'b1;
    end

    assign stop = !armed || done;

    // Take the code while capture falls, the non-overlap time before this
    // channel's phi clears the registers. A comparison still open then
    // keeps its pre-installed 1 (the pointer) with 0 below it.
    always_ff @(negedge capture or negedge rst_n) begin
        if (!rst_n)     code <= 8'b1000_0000;
        else if (armed) code <= ones | pointer;
    end

endmodule
