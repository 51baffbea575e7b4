// ============================================================================
// rawhide_ctrl.sv  Cycle controller of the rawhide-store macro
// ============================================================================

module rawhide_ctrl #(
    parameter int ADDR_WIDTH = 4
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  ret,
    input  logic                  rd,
    input  logic                  wr,
    input  logic [ADDR_WIDTH-1:0] a,
    input  logic [15:0]           d,
    output logic                  pch,
    output logic                  wle,
    output logic                  wwle,
    output logic                  wde,
    output logic                  sne,
    output logic [ADDR_WIDTH-1:0] a_q,
    output logic [15:0]           d_q,
    output logic                  ready,
    output logic                  open_cycle
);

    // ------------------------------------------------------------------------
    // Ready after reset
    // ------------------------------------------------------------------------
    // RST_N clears ready at once, so a reset can only end an enable. Ready
    // returns at the second rising edge after RST_N rises.
    logic ready_early;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready_early <= 1'b0;
            ready       <= 1'b0;
        end else begin
            ready_early <= 1'b1;
            ready       <= ready_early;
        end
    end

    // ------------------------------------------------------------------------
    // Retention synchroniser
    // ------------------------------------------------------------------------
    // RET passes two flops before it gates acceptance and precharge, so a RET
    // edge near a CLK edge can never split one write between the enable and
    // the address register. Reset clears them, so precharge is on after reset.
    logic ret_meta;
    logic ret_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ret_meta <= 1'b0;
            ret_sync <= 1'b0;
        end else begin
            ret_meta <= ret;
            ret_sync <= ret_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Access acceptance
    // ------------------------------------------------------------------------
    // The edge at which ret_sync falls still sees it high, so it accepts
    // nothing and the bitlines get a full precharge cycle first. ready and
    // open_cycle are outputs, so the self-test steps on exactly this rule.
    logic accept_write;
    logic accept_read;

    assign open_cycle   = ready && !ret_sync;
    assign accept_write = open_cycle && wr;
    assign accept_read  = open_cycle && rd && !wr;

    // ------------------------------------------------------------------------
    // Toggle pairs
    // ------------------------------------------------------------------------
    // The rising-edge flop toggles on an accepted access and the falling-edge
    // flop copies it, so their XOR is high for exactly the high phase. The
    // pairs are not reset asynchronously, because unequal clear-to-Q delays
    // would make runt enables. They clear on clock edges while ready is low.
    logic write_rise, write_fall;
    logic read_rise,  read_fall;

    always_ff @(posedge clk) begin
        if (!ready) begin
            write_rise <= 1'b0;
            read_rise  <= 1'b0;
        end else begin
            if (accept_write)
                write_rise <= !write_rise;
            if (accept_read)
                read_rise <= !read_rise;
        end
    end

    always_ff @(negedge clk) begin
        write_fall <= write_rise;
        read_fall  <= read_rise;
    end

    // ------------------------------------------------------------------------
    // Address and data registers
    // ------------------------------------------------------------------------
    // Cleared on clock edges while ready is low, so no output is unknown after
    // reset.
    always_ff @(posedge clk) begin
        if (!ready) begin
            a_q <= '0;
            d_q <= '0;
        end else if (accept_write || accept_read) begin
            a_q <= a;
            d_q <= d;
        end
    end

    // ------------------------------------------------------------------------
    // Enables and precharge
    // ------------------------------------------------------------------------
    // An access accepted at the edge where ret_sync rises started on
    // precharged bitlines and runs to its clock fall. Precharge stays off from
    // then on until ret_sync falls.
    logic write_enable;
    logic read_enable;

    assign write_enable = ready && (write_rise ^ write_fall);
    assign read_enable  = ready && (read_rise ^ read_fall);

    assign wle  = write_enable || read_enable;
    assign wwle = write_enable;
    assign wde  = write_enable;
    assign sne  = read_enable;
    assign pch  = !(write_enable || read_enable || ret_sync);

endmodule
