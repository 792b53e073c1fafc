// SAR control, one channel

module sar_ctrl (
    input  logic       rst_n,
    input  logic       phi,
    input  logic       outp,
    input  logic       outn,
    output logic [6:0] set,
    output logic [6:0] clr,
    output logic       stop,
    output logic [7:0] code
);

    logic       valid;
    logic [7:0] pointer;
    logic [7:0] bits;

    assign valid = outp | outn;

    // Store each decision on the comparator's own edge. phi holds the
    // register in its sampling state, with the MSB pre-installed as 1.
    always_ff @(posedge valid or posedge phi or negedge rst_n) begin
        if (!rst_n || phi) begin
            pointer <= 8'b1000_0000;
            bits    <= 8'b1000_0000;
            set     <= 7'b0;
            clr     <= 7'b0;
        end else if (pointer != 8'b0) begin
            // decided bit takes outp; the next one is pre-installed as 1
            bits    <= (bits & ~pointer) | (outp ? pointer : 8'b0) | (pointer >> 1);
            set     <= set | (outp ? pointer[7:1] : 7'b0);
            clr     <= clr | (outp ? 7'b0 : pointer[7:1]);
            pointer <= pointer >> 1;
        end
    end

    // Arm on the first sampling window after reset. Until then the DAC
    // holds no sample, so the comparator is held and no code is taken.
    logic armed;

    always_ff @(posedge phi or negedge rst_n) begin
        if (!rst_n) armed <= 1'b0;
        else        armed <= 1'b1;
    end

    assign stop = !armed || (pointer == 8'b0);

    // Time-out: the next phi ends the conversion, keeping any
    // pre-installed bit of a comparison that never resolved.
    always_ff @(posedge phi or negedge rst_n) begin
        if (!rst_n)     code <= 8'b1000_0000;
        else if (armed) code <= bits;
    end

endmodule
