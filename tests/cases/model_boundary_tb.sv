// ============================================================================
// model_boundary_tb.sv  Hold, read and write at the model's failure supplies
// ============================================================================

`timescale 1ns / 1ps

module model_boundary_tb;

    localparam real PERIOD_NS     = 25.0;
    localparam real FIRST_RISE_NS = 5.0;
    localparam real INPUT_LEAD_NS = 7.5;
    localparam real NOMINAL_V     = 1.2;
    localparam real OFFSET_V      = 0.005;

    real         vdd = NOMINAL_V;
    realtime     rise;
    int          errors = 0;
    real         hold_v, read_v, write_v;

    `include "rawhide_model_harness.svh"

    // ------------------------------------------------------------------------
    // Cycles
    // ------------------------------------------------------------------------
    // Inputs are set INPUT_LEAD_NS before each rising edge, and q is checked
    // just before the inputs of the next cycle, after any read has landed.
    task automatic cycle(input logic write, input logic read, input logic [3:0] address,
                         input logic [15:0] data);
        wr = write;
        rd = read;
        a  = address;
        d  = write ? data : '0;
        @(posedge clk);
        rise = $realtime;
        #(rise + PERIOD_NS - INPUT_LEAD_NS - $realtime);
    endtask

    task automatic write_at(input real supply, input logic [3:0] address, input logic [15:0] data);
        vdd = supply;
        cycle(1'b1, 1'b0, address, data);
        vdd = NOMINAL_V;
    endtask

    task automatic read_at(input string label, input real supply, input logic [3:0] address,
                           input logic [15:0] expected);
        vdd = supply;
        cycle(1'b0, 1'b1, address, '0);
        vdd = NOMINAL_V;
        if (q === expected) begin
            $display("%s q = %h at %.3f V", label, q, supply);
        end else begin
            $display("%s q = %h at %.3f V, expected %h", label, q, supply, expected);
            errors++;
        end
    endtask

    // The supply dips for one cycle between accesses
    task automatic dip(input real supply);
        vdd = supply;
        cycle(1'b0, 1'b0, '0, '0);
        vdd = NOMINAL_V;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        #(FIRST_RISE_NS - INPUT_LEAD_NS + PERIOD_NS);
        hold_v  = dut.hold_fail_v;
        read_v  = dut.read_fail_v;
        write_v = dut.write_fail_v;
        if (read_v - OFFSET_V <= hold_v || write_v - OFFSET_V <= hold_v)
            $fatal(1, "model_boundary_tb: the read and write boundaries must lie above the hold boundary");
        $display("boundaries hold %.3f V, read %.3f V, write %.3f V", hold_v, read_v, write_v);

        repeat (3)
            cycle(1'b0, 1'b0, '0, '0);

        // Hold
        write_at(NOMINAL_V, 4'd1, 16'h1111);
        dip(hold_v + OFFSET_V);
        read_at("hold_above", NOMINAL_V, 4'd1, 16'h1111);
        dip(hold_v - OFFSET_V);
        read_at("hold_below", NOMINAL_V, 4'd1, 'x);

        // Read
        write_at(NOMINAL_V, 4'd4, 16'h4444);
        write_at(NOMINAL_V, 4'd2, 16'h2222);
        read_at("read_above", read_v + OFFSET_V, 4'd4, 16'h4444);
        read_at("read_below", read_v - OFFSET_V, 4'd2, 'x);
        read_at("read_after", NOMINAL_V, 4'd2, 16'h2222);

        // Write
        write_at(write_v + OFFSET_V, 4'd5, 16'h5555);
        read_at("write_above", NOMINAL_V, 4'd5, 16'h5555);
        write_at(write_v - OFFSET_V, 4'd6, 16'h6666);
        read_at("write_below", NOMINAL_V, 4'd6, 'x);
        read_at("write_other", NOMINAL_V, 4'd4, 16'h4444);

        $display("errors = %0d", errors);
        if (errors != 0)
            $fatal(1, "model_boundary_tb: %0d checks failed", errors);
        $finish;
    end

endmodule
