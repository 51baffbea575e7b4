// ============================================================================
// rawhide_ctrl_cosim.v  One-vector wrapper of rawhide_ctrl for d_cosim
// ============================================================================
// vlnggen orders the top-level ports as it likes, so the controller is seen
// through one input and one output vector. d_cosim maps the first pin of its
// list to the most significant bit, so the bits are laid out to give the pin
// order below.
//
//   din  pin  0 to 4    clk rst_n ret rd wr      din[24] to din[20]
//        pin  5 to 8    a[0] to a[3]             din[19] to din[16]
//        pin  9 to 24   d[0] to d[15]            din[15] to din[0]
//   dout pin  0 to 4    pch wle wwle wde sne     dout[24] to dout[20]
//        pin  5 to 8    a_q[0] to a_q[3]         dout[19] to dout[16]
//        pin  9 to 24   d_q[0] to d_q[15]        dout[15] to dout[0]

`timescale 1ns / 1ps

module rawhide_ctrl_cosim (
    input  wire [24:0] din,
    output wire [24:0] dout
);

    wire [3:0]  a;
    wire [15:0] d;
    wire [3:0]  a_q;
    wire [15:0] d_q;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : address_bits
            assign a[i]         = din[19 - i];
            assign dout[19 - i] = a_q[i];
        end
        for (i = 0; i < 16; i = i + 1) begin : data_bits
            assign d[i]         = din[15 - i];
            assign dout[15 - i] = d_q[i];
        end
    endgenerate

    rawhide_ctrl controller (
        .clk   (din[24]),
        .rst_n (din[23]),
        .ret   (din[22]),
        .rd    (din[21]),
        .wr    (din[20]),
        .a     (a),
        .d     (d),
        .pch   (dout[24]),
        .wle   (dout[23]),
        .wwle  (dout[22]),
        .wde   (dout[21]),
        .sne   (dout[20]),
        .a_q   (a_q),
        .d_q   (d_q),
        .ready      (),
        .open_cycle ()
    );

endmodule
