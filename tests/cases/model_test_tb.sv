// ============================================================================
// model_test_tb.sv  Reads, writes and supply steps on the model
// ============================================================================

`timescale 1ns / 1ps

module model_test_tb;

    localparam real PERIOD_NS     = 25.0;
    localparam real FIRST_RISE_NS = 5.0;

    real         vdd = 1.2;
    realtime     rise;

    `include "rawhide_model_harness.svh"

    // Each step sets the inputs 7.5 ns before an edge. A read reports q when it
    // changes, or 15 ns after the edge; other steps report q before the next edge.
    task automatic step(input string label, input logic write, input logic read, input logic [3:0] address,
                        input logic [15:0] data);
        logic timed;
        wr    = write;
        rd    = read;
        a     = address;
        d     = data;
        timed = read && !write;
        @(posedge clk);
        rise = $realtime;
        if (timed) begin
            fork : wait_for_q
                @(q);
                #15.0;
            join_any
            disable wait_for_q;
            if ($realtime - rise < 15.0)
                $display("%s q = %h after %.4f ns", label, q, $realtime - rise);
            else
                $display("%s q = %h unchanged", label, q);
        end
        #(rise + PERIOD_NS - 7.5 - $realtime);
        if (!timed)
            $display("%s q = %h", label, q);
    endtask

    initial begin
        if ($value$plusargs("vdd=%f", vdd))
            ;
        #(5.0 - 7.5 + PERIOD_NS);
        step("idle0", 0, 0, 0, 0);
        step("idle1", 0, 0, 0, 0);
        step("idle2", 0, 0, 0, 0);
        step("write3", 1, 0, 3, 16'h1234);
        step("write7", 1, 0, 7, 16'hbeef);
        step("both7", 1, 1, 7, 16'h0f0f);
        step("read3", 0, 1, 3, 0);
        step("hold", 0, 0, 0, 0);
        step("read7", 0, 1, 7, 0);
        step("unwritten", 0, 1, 9, 0);
        step("again3", 0, 1, 3, 0);
        vdd = 0.4;
        step("low_read3", 0, 1, 3, 0);
        vdd = 1.2;
        step("back_read3", 0, 1, 3, 0);
        vdd = 0.2;
        #1 vdd = 1.2;
        step("lost_read3", 0, 1, 3, 0);
        $finish;
    end

endmodule
