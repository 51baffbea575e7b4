// ============================================================================
// rawhide_model_random_tb.sv  Random accesses on the model against a scoreboard
// ============================================================================

`timescale 1ns / 1ps

module rawhide_model_random_tb;

    localparam real PERIOD_NS       = 25.0;
    localparam real FIRST_RISE_NS   = 5.0;
    localparam real INPUT_LEAD_NS   = 7.5;
    localparam real SAMPLE_LEAD_NS  = 0.3;
    localparam real RETENTION_V     = 0.7;

    real         vdd;
    real         supply;

    `include "rawhide_model_harness.svh"

    // ------------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------------
    // Acceptance follows the port rules: ready from the third rising edge
    // after reset, and RET acting two rising edges after it is sampled.
    logic [15:0] expected_words [16];
    bit          written        [16];
    logic [15:0] expected_q;
    bit          q_known;
    int          edges, ret_meta, ret_sync;
    int          cycles = 0, reads = 0, writes = 0, idles = 0, retentions = 0;
    int          mismatches = 0, unknown_reads = 0;

    task automatic report_mismatch(input string what);
        mismatches++;
        if (mismatches <= 10)
            $display("mismatch at %.1f ns: %s, q = %h, expected %h", $realtime, what, q, expected_q);
    endtask

    // Compare just before each edge; q holds between reads
    always @(posedge clk) begin
        #(PERIOD_NS - SAMPLE_LEAD_NS);
        if (q_known) begin
            if ($isunknown(q)) begin
                unknown_reads++;
                report_mismatch("unknown q");
            end else if (q !== expected_q) begin
                report_mismatch("q");
            end
        end
    end

    initial begin
        int seed, count, hold;
        bit accept, read_now, write_now;

        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "rawhide_model_random_tb: no +seed=N given");
        if (!$value$plusargs("cycles=%d", count))
            $fatal(1, "rawhide_model_random_tb: no +cycles=N given");
        if (!$value$plusargs("vdd=%f", supply))
            $fatal(1, "rawhide_model_random_tb: no +vdd=V given");
        vdd = supply;
        foreach (written[i])
            written[i] = 1'b0;
        q_known    = 1'b1;
        expected_q = '0;
        ret_meta   = 0;
        ret_sync   = 0;
        hold       = 0;

        // The first edge at FIRST_RISE_NS sees idle inputs and is counted here
        edges = 1;
        #(FIRST_RISE_NS + PERIOD_NS - INPUT_LEAD_NS);
        for (int cycle = 0; cycle < count; cycle++) begin

            // Inputs: RET episodes of a few cycles, with VDD back before RET falls
            if (hold > 0) begin
                hold--;
                if (hold == 0) begin
                    vdd = supply;
                    ret = 1'b0;
                end
            end else if ($unsigned($random(seed)) % 100 < 2 && edges > 3) begin
                ret  = 1'b1;
                hold = 3 + $unsigned($random(seed)) % 4;
                retentions++;
            end
            wr = $unsigned($random(seed)) % 100 < 40;
            rd = $unsigned($random(seed)) % 100 < 45;
            a  = $random(seed);
            d  = $random(seed);

            // Edge: what the controller accepts
            @(posedge clk);
            edges++;
            accept    = edges >= 3 && !ret_sync;
            write_now = accept && wr;
            read_now  = accept && rd && !wr;
            ret_sync  = ret_meta;
            ret_meta  = ret;
            cycles++;

            if (write_now) begin
                expected_words[a] = d;
                written[a]        = 1'b1;
                writes++;
            end else if (read_now) begin
                reads++;
                q_known    = written[a];
                expected_q = expected_words[a];
            end else begin
                idles++;
            end

            // The supply dips to the retention level once RET holds the macro idle
            if (ret && ret_sync && hold > 1)
                vdd = RETENTION_V;

            #(PERIOD_NS - INPUT_LEAD_NS);
        end

        // Last compare
        #(INPUT_LEAD_NS);
        $display("cycles = %0d", cycles);
        $display("reads = %0d", reads);
        $display("writes = %0d", writes);
        $display("idle_cycles = %0d", idles);
        $display("retention_episodes = %0d", retentions);
        $display("mismatches = %0d", mismatches);
        $display("unknown_reads = %0d", unknown_reads);
        $finish;
    end

endmodule
