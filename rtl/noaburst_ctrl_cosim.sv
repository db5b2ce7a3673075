// noaburst controller for d_cosim

`timescale 1ns/1ps

module noaburst_ctrl_cosim (
    input  logic [11:0] in,
    output logic [15:0] out
);

    noaburst_ctrl controller (
        .clk      (in[11]),
        .rst_n    (in[10]),
        .en       (in[9]),
        .we       (in[8]),
        .last     (in[7]),
        .burst_en (in[6]),
        .addr     (in[5:0]),
        .ready    (out[15]),
        .pre      (out[14]),
        .wl       (out[13]),
        .rd       (out[12]),
        .hrd      (out[11]),
        .wr       (out[10]),
        .col      (out[9:8]),
        .row      (out[7:4]),
        .hold     (out[3:0])
    );

endmodule
