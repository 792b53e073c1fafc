// taisamp logic: two SAR channels and the output register

module taisamp_logic (
    input  logic       rst_n,
    input  logic       clk,
    input  logic       phi_a,
    input  logic       phi_b,
    input  logic       outp_a,
    input  logic       outn_a,
    input  logic       outp_b,
    input  logic       outn_b,
    output logic [6:0] set_a,
    output logic [6:0] clr_a,
    output logic [6:0] set_b,
    output logic [6:0] clr_b,
    output logic       stop_a,
    output logic       stop_b,
    output logic [7:0] dout
);

    logic [7:0] code_a;
    logic [7:0] code_b;

    // Each channel takes its code as the other channel's window ends
    sar_ctrl channel_a (
        .rst_n(rst_n), .phi(phi_a), .capture(phi_b),
        .outp(outp_a), .outn(outn_a),
        .set(set_a), .clr(clr_a), .stop(stop_a), .code(code_a)
    );

    sar_ctrl channel_b (
        .rst_n(rst_n), .phi(phi_b), .capture(phi_a),
        .outp(outp_b), .outn(outn_b),
        .set(set_b), .clr(clr_b), .stop(stop_b), .code(code_b)
    );

    // Interleave at a fixed latency: each code leaves on the rising clk
    // edge 30 ns after its sample, while its own channel samples again.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) dout <= 8'b1000_0000;
        else        dout <= phi_a ? code_a : code_b;
    end

endmodule
