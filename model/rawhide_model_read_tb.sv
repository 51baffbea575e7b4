// ============================================================================
// rawhide_model_read_tb.sv  Read timing sequence on the model
// ============================================================================

`timescale 1ns / 1ps

module rawhide_model_read_tb;

    localparam real PERIOD_NS      = 25.0;
    localparam real FIRST_RISE_NS  = 5.0;
    localparam real INPUT_LEAD_NS  = 7.5;
    localparam real TIMEOUT_NS     = 12.0;
    localparam int  IDLE_AT_START  = 3;

    // Same cycles as the transistor read timing bench
    localparam logic [15:0] WORD       = 16'hA5C3;
    localparam logic [3:0]  ROW        = 4'd10;
    localparam logic [3:0]  OTHER_ROW  = 4'd5;

    real         vdd;
    int          errors = 0;

    `include "rawhide_model_harness.svh"

    // ------------------------------------------------------------------------
    // Cycles
    // ------------------------------------------------------------------------
    // Inputs are set INPUT_LEAD_NS before each rising edge
    realtime rise;

    task automatic cycle(input logic write, input logic read, input logic [3:0] address,
                         input logic [15:0] data);
        wr = write;
        rd = read;
        a  = address;
        d  = write ? data : '0;
        @(posedge clk);
        rise = $realtime;
    endtask

    task automatic next_inputs;
        #(rise + PERIOD_NS - INPUT_LEAD_NS - $realtime);
    endtask

    task automatic timed_read(input logic [3:0] address, input logic [15:0] expected);
        cycle(1'b0, 1'b1, address, '0);
        fork : wait_for_q
            wait (q === expected);
            #(TIMEOUT_NS);
        join_any
        disable wait_for_q;
        if (q !== expected) begin
            $display("read of row %0d: q = %h, expected %h", address, q, expected);
            errors++;
        end else begin
            $display("access_ns = %.4f", $realtime - rise);
        end
        next_inputs();
    endtask

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "rawhide_model_read_tb: no +vdd=V given");

        repeat (IDLE_AT_START) begin
            cycle(1'b0, 1'b0, '0, '0);
            next_inputs();
        end
        cycle(1'b1, 1'b0, OTHER_ROW, ~WORD);
        next_inputs();
        cycle(1'b1, 1'b0, ROW, WORD);
        next_inputs();
        timed_read(OTHER_ROW, ~WORD);
        timed_read(ROW, WORD);

        $display("errors = %0d", errors);
        $finish;
    end

endmodule
