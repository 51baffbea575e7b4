// ============================================================================
// rawhide_model_harness.svh  Ports, instance, clock and reset of a model bench
// ============================================================================
// Included inside a bench module of the model. The bench declares before it:
//   localparam real PERIOD_NS, FIRST_RISE_NS   clock period and first rise
//   real vdd                                   the supply, set by the bench
// The clock rises first at FIRST_RISE_NS, and RST_N is low from 0.5 to 2 ns.

    logic        clk = 1'b0;
    logic        rst_n;
    logic        ret = 1'b0;
    logic        rd  = 1'b0;
    logic        wr  = 1'b0;
    logic [3:0]  a   = '0;
    logic [15:0] d   = '0;
    logic [15:0] q;

    // Self-test off
    rawhide_model dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .ret       (ret),
        .rd        (rd),
        .wr        (wr),
        .a         (a),
        .d         (d),
        .bist_en   (1'b0),
        .q         (q),
        .bist_done (),
        .bist_fail (),
        .bist_addr (),
        .vdd       (vdd)
    );

    initial begin
        #(FIRST_RISE_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    initial begin
        rst_n = 1'b1;
        #0.5 rst_n = 1'b0;
        #1.5 rst_n = 1'b1;
    end
