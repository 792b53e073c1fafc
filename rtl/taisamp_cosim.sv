// taisamp logic for d_cosim

module taisamp_cosim (
    input  logic [7:0]  logic_in,
    output logic [29:0] control_n,
    output logic [7:0]  dout
);

    logic [29:0] control;

    taisamp_logic core (
        .rst_n (logic_in[7]),
        .clk   (logic_in[6]),
        .phi_a (logic_in[5]),
        .phi_b (logic_in[4]),
        .outp_a(logic_in[3]),
        .outn_a(logic_in[2]),
        .outp_b(logic_in[1]),
        .outn_b(logic_in[0]),
        .stop_a(control[29]),
        .stop_b(control[28]),
        .set_a (control[27:21]),
        .clr_a (control[20:14]),
        .set_b (control[13:7]),
        .clr_b (control[6:0]),
        .dout  (dout)
    );

    // The controls leave inverted, because each reaches its block through
    // one inverting transistor driver on vdd.
    assign control_n = ~control;

endmodule
