// ============================================================================
// rawhide_ctrl.sv  Cycle controller of the rawhide-store macro
// ============================================================================

module rawhide_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ret,
    input  logic        rd,
    input  logic        wr,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic        pch,
    output logic        wle,
    output logic        wwle,
    output logic        wde,
    output logic        sne,
    output logic [3:0]  a_q,
    output logic [15:0] d_q
);

    // ------------------------------------------------------------------------
    // Ready after reset
    // ------------------------------------------------------------------------
    // RST_N clears ready at once, so a reset can only end an enable. Ready
    // returns at the second rising edge after RST_N rises.
    logic ready_early;
    logic ready;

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
    // Retention block
    // ------------------------------------------------------------------------
    // Set at once by RET and cleared at the first rising edge with RET low, so
    // the edge that follows RET falling accepts no strobe.
    logic ret_hold;

    always_ff @(posedge clk or posedge ret) begin
        if (ret)
            ret_hold <= 1'b1;
        else
            ret_hold <= 1'b0;
    end

    // ------------------------------------------------------------------------
    // Access acceptance
    // ------------------------------------------------------------------------
    logic open_cycle;
    logic accept_write;
    logic accept_read;

    assign open_cycle   = ready && !ret && !ret_hold;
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
    // RET does not gate the enables, so an access accepted before RET rose
    // runs to its clock fall. Precharge stays off from then on while RET is
    // high.
    logic write_enable;
    logic read_enable;

    assign write_enable = ready && (write_rise ^ write_fall);
    assign read_enable  = ready && (read_rise ^ read_fall);

    assign wle  = write_enable || read_enable;
    assign wwle = write_enable;
    assign wde  = write_enable;
    assign sne  = read_enable;
    assign pch  = !(write_enable || read_enable || ret);

endmodule
