// ============================================================================
// rawhide_ctrl_bist.sv  Controller with the March C- engine in front
// ============================================================================

module rawhide_ctrl_bist #(
    parameter int ADDR_WIDTH = 4
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  ret,
    input  logic                  rd,
    input  logic                  wr,
    input  logic [ADDR_WIDTH-1:0] a,
    input  logic [15:0]           d,
    input  logic                  bist_en,
    input  logic [15:0]           q,
    output logic                  pch,
    output logic                  wle,
    output logic                  wwle,
    output logic                  wde,
    output logic                  sne,
    output logic [ADDR_WIDTH-1:0] a_q,
    output logic [15:0]           d_q,
    output logic                  bist_done,
    output logic                  bist_fail,
    output logic [ADDR_WIDTH-1:0] bist_addr
);

    // ------------------------------------------------------------------------
    // Self-test engine
    // ------------------------------------------------------------------------
    logic                  ready;
    logic                  open_cycle;
    logic                  test_active;
    logic                  test_rd, test_wr;
    logic [ADDR_WIDTH-1:0] test_a;
    logic [15:0]           test_d;

    rawhide_march #(
        .ADDR_WIDTH (ADDR_WIDTH),
        .DATA_WIDTH (16)
    ) march (
        .clk        (clk),
        .rst_n      (rst_n),
        .ready      (ready),
        .open_cycle (open_cycle),
        .bist_en    (bist_en),
        .q          (q),
        .active     (test_active),
        .rd         (test_rd),
        .wr         (test_wr),
        .a          (test_a),
        .d          (test_d),
        .bist_done  (bist_done),
        .bist_fail  (bist_fail),
        .bist_addr  (bist_addr)
    );

    // ------------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------------
    // The sampled BIST_EN hands RD, WR, A and D to the engine.
    rawhide_ctrl #(
        .ADDR_WIDTH (ADDR_WIDTH)
    ) controller (
        .clk        (clk),
        .rst_n      (rst_n),
        .ret        (ret),
        .rd         (test_active ? test_rd : rd),
        .wr         (test_active ? test_wr : wr),
        .a          (test_active ? test_a  : a),
        .d          (test_active ? test_d  : d),
        .pch        (pch),
        .wle        (wle),
        .wwle       (wwle),
        .wde        (wde),
        .sne        (sne),
        .a_q        (a_q),
        .d_q        (d_q),
        .ready      (ready),
        .open_cycle (open_cycle)
    );

endmodule
