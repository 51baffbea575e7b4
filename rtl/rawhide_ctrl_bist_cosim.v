// ============================================================================
// rawhide_ctrl_bist_cosim.v  Vector wrapper of rawhide_ctrl_bist for d_cosim
// ============================================================================
// vlnggen orders the top-level ports as it likes, so the controller is seen
// through vectors only. d_cosim maps the first pin of its list to the most
// significant bit of the first vector, so the bits are laid out to give the
// pin order below.
//
// The inputs take two vectors because the shim that vlnggen links sets an
// input bit with a 32-bit shift, which goes wrong above bit 31. Verilator
// keeps both in declaration order because they have the same width class,
// and mk/cosim.mk checks that order in the generated port list.
//
//   din  pin  0 to 4    clk rst_n ret rd wr                  din[24] to din[20]
//        pin  5 to 8    a[0] to a[3]                         din[19] to din[16]
//        pin  9 to 24   d[0] to d[15]                        din[15] to din[0]
//   tin  pin 25         bist_en                              tin[16]
//        pin 26 to 41   q[0] to q[15]                        tin[15] to tin[0]
//   dout pin  0 to 4    pch wle wwle wde sne                 dout[30] to dout[26]
//        pin  5 to 8    a_q[0] to a_q[3]                     dout[25] to dout[22]
//        pin  9 to 24   d_q[0] to d_q[15]                    dout[21] to dout[6]
//        pin 25 to 26   bist_done bist_fail                  dout[5] to dout[4]
//        pin 27 to 30   bist_addr[0] to bist_addr[3]         dout[3] to dout[0]

`timescale 1ns / 1ps

module rawhide_ctrl_bist_cosim (
    input  wire [24:0] din,
    input  wire [16:0] tin,
    output wire [30:0] dout
);

    wire [3:0]  a;
    wire [15:0] d;
    wire [15:0] q;
    wire [3:0]  a_q;
    wire [15:0] d_q;
    wire [3:0]  bist_addr;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : address_bits
            assign a[i]         = din[19 - i];
            assign dout[25 - i] = a_q[i];
            assign dout[3 - i]  = bist_addr[i];
        end
        for (i = 0; i < 16; i = i + 1) begin : data_bits
            assign d[i]         = din[15 - i];
            assign q[i]         = tin[15 - i];
            assign dout[21 - i] = d_q[i];
        end
    endgenerate

    rawhide_ctrl_bist controller (
        .clk       (din[24]),
        .rst_n     (din[23]),
        .ret       (din[22]),
        .rd        (din[21]),
        .wr        (din[20]),
        .a         (a),
        .d         (d),
        .bist_en   (tin[16]),
        .q         (q),
        .pch       (dout[30]),
        .wle       (dout[29]),
        .wwle      (dout[28]),
        .wde       (dout[27]),
        .sne       (dout[26]),
        .a_q       (a_q),
        .d_q       (d_q),
        .bist_done (dout[5]),
        .bist_fail (dout[4]),
        .bist_addr (bist_addr)
    );

endmodule
