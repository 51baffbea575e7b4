// ============================================================================
// rawhide_tb.sv  Self-checking controller testbench around the macro model
// ============================================================================
`timescale 1ns / 1ps

module rawhide_tb;

    // ------------------------------------------------------------------------
    // Timing, supply and run length
    // ------------------------------------------------------------------------
    localparam real PERIOD        = 25.0;
    localparam real HIGH          = PERIOD / 2;
    localparam real LEAD          = PERIOD / 4;
    localparam real SETTLE        = 0.001;
    localparam real Q_CHECK       = PERIOD - 0.1;
    localparam real SAMPLE_OFFSET = 3.0;
    localparam real TOLERANCE     = 0.1;
    localparam real VDD_RUN       = 1.2;
    localparam real VDD_RETENTION = 0.7;
    localparam int  RANDOM_CYCLES = 4000;
    localparam int  SEED          = 1597;

    // Inputs change LEAD before a rising edge, so every edge of the grid sits
    // a quarter period away from them. The sampler runs SAMPLE_OFFSET after
    // each half-period mark, away from inputs, edges and RET steps.

    // ------------------------------------------------------------------------
    // Macro model
    // ------------------------------------------------------------------------
    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        ret   = 1'b0;
    logic        rd    = 1'b0;
    logic        wr    = 1'b0;
    logic [3:0]  a     = '0;
    logic [15:0] d     = '0;
    logic [15:0] q;
    real         vdd   = VDD_RUN;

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

    wire        pch   = dut.control.controller.pch;
    wire        wle   = dut.control.controller.wle;
    wire        wwle  = dut.control.controller.wwle;
    wire        wde   = dut.control.controller.wde;
    wire        sne   = dut.control.controller.sne;
    wire [3:0]  a_q   = dut.control.controller.a_q;
    wire [15:0] d_q   = dut.control.controller.d_q;
    wire        ready = dut.control.controller.ready;

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------
    string case_name = "reset";
    int    failures        = 0;
    int    unknown_outputs = 0;
    int    reads_expected  = 0;
    int    reads_checked   = 0;
    int    writes_seen     = 0;
    int    pulses_measured = 0;
    int    reset_cuts      = 0;
    int    samples         = 0;
    int    writes_since_reset = 0;
    int    reads_since_reset  = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %-8s at %12.3f ns: %s", case_name, $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------------
    logic [15:0] memory [0:15];
    bit          known  [0:15];
    logic [15:0] q_expected = '0;

    initial
        for (int i = 0; i < 16; i++)
            known[i] = 1'b0;

    // ------------------------------------------------------------------------
    // Event times
    // ------------------------------------------------------------------------
    realtime last_clk_rise   = -1.0;
    realtime last_clk_fall   = -1.0;
    realtime last_reset      = -1.0;
    realtime last_ret_change = -1.0;
    bit      monitoring      = 1'b0;

    always @(posedge clk)  last_clk_rise   = $realtime;
    always @(negedge clk)  last_clk_fall   = $realtime;
    always @(ret)          last_ret_change = $realtime;

    // ------------------------------------------------------------------------
    // Reference for acceptance and retention
    // ------------------------------------------------------------------------
    // ret_seen holds RET as the two synchroniser flops should hold it, with x
    // where RET changed at the edge itself and either capture is correct.
    int   edges_since_release = 0;
    logic ret_seen_first      = 1'b0;
    logic ret_seen            = 1'b0;

    always @(negedge rst_n) begin
        last_reset          = $realtime;
        edges_since_release = 0;
        writes_since_reset  = 0;
        reads_since_reset   = 0;
        ret_seen_first      = 1'b0;
        ret_seen            = 1'b0;
    end

    // Edge checks
    logic        edge_rd, edge_wr;
    logic [3:0]  edge_a;
    logic [15:0] edge_d;
    realtime     edge_time;
    logic        open_cycle, captured;
    logic        want_write, want_read, seen_write, seen_read;
    bit          ready_ref, read_here;

    always @(posedge clk) begin : edge_check
        edge_time  = $realtime;
        edge_rd    = rd;
        edge_wr    = wr;
        edge_a     = a;
        edge_d     = d;
        ready_ref  = rst_n === 1'b1 && edges_since_release >= 2;
        open_cycle = ready_ref ? !ret_seen : 1'b0;
        if (rst_n === 1'b1)
            edges_since_release++;

        #(SETTLE);
        captured = (last_ret_change == edge_time) ? 1'bx : ret;
        if (rst_n === 1'b1) begin
            ret_seen       = ret_seen_first;
            ret_seen_first = captured;
        end

        if (monitoring) begin
            want_write = edge_wr === 1'b1;
            want_read  = edge_rd === 1'b1 && !want_write;
            seen_write = wwle;
            seen_read  = sne;
            read_here  = 1'b0;

            if (wle !== (wwle | sne) || wde !== wwle)
                fail($sformatf("enables disagree: wle %b wwle %b wde %b sne %b", wle, wwle, wde, sne));

            if (seen_write !== 1'b1 && seen_write !== 1'b0)
                fail("write enable unknown after the edge");
            else if (seen_write && !want_write)
                fail($sformatf("write without WR (rd %b wr %b)", edge_rd, edge_wr));
            else if (seen_write && open_cycle === 1'b0)
                fail("write accepted in a closed cycle");
            else if (!seen_write && want_write && open_cycle === 1'b1)
                fail($sformatf("write to %0d refused in an open cycle", edge_a));

            if (seen_read !== 1'b1 && seen_read !== 1'b0)
                fail("sense enable unknown after the edge");
            else if (seen_read && !want_read)
                fail($sformatf("read without a lone RD (rd %b wr %b)", edge_rd, edge_wr));
            else if (seen_read && open_cycle === 1'b0)
                fail("read accepted in a closed cycle");
            else if (!seen_read && want_read && open_cycle === 1'b1)
                fail($sformatf("read of %0d refused in an open cycle", edge_a));

            if (seen_write === 1'b1 && want_write && open_cycle !== 1'b0) begin
                writes_seen++;
                writes_since_reset++;
                if (a_q !== edge_a || d_q !== edge_d)
                    fail($sformatf("write registered %0d/%h, driven %0d/%h", a_q, d_q, edge_a, edge_d));
                memory[edge_a] = edge_d;
                known[edge_a]  = 1'b1;
            end

            if (seen_read === 1'b1 && want_read && open_cycle !== 1'b0) begin
                if (a_q !== edge_a)
                    fail($sformatf("read registered address %0d, driven %0d", a_q, edge_a));
                if (!known[edge_a])
                    fail($sformatf("bench read word %0d before writing it", edge_a));
                q_expected = memory[edge_a];
                read_here  = 1'b1;
                reads_expected++;
                reads_since_reset++;
            end

            // Q at the end of the cycle, for a read and for every other cycle
            #(Q_CHECK - SETTLE);
            if (read_here) begin
                reads_checked++;
                if (q !== q_expected)
                    fail($sformatf("read of %0d gave %h, expected %h", edge_a, q, q_expected));
            end else if (q !== q_expected)
                fail($sformatf("Q moved to %h without a read, expected %h", q, q_expected));
        end
    end

    // ------------------------------------------------------------------------
    // Enable pulse widths
    // ------------------------------------------------------------------------
    realtime enable_rise [0:3];

    task automatic enable_rose(input int index, input string name);
        if (!monitoring)
            return;
        enable_rise[index] = $realtime;
        if (ready !== 1'b1)
            fail($sformatf("%s rose while ready is low", name));
        if ($realtime != last_clk_rise)
            fail($sformatf("%s rose away from a CLK rise", name));
    endtask

    task automatic enable_fell(input int index, input string name);
        realtime width;
        if (!monitoring || enable_rise[index] < 0.0)
            return;
        width              = $realtime - enable_rise[index];
        enable_rise[index] = -1.0;
        pulses_measured++;
        if ($realtime == last_reset) begin
            // RST_N clears ready at once and so ends a running enable; the
            // word under it is rewritten by the stimulus.
            reset_cuts++;
            return;
        end
        if (width < HIGH - TOLERANCE)
            fail($sformatf("runt %s pulse of %0.3f ns", name, width));
        if ($realtime != last_clk_fall)
            fail($sformatf("%s fell away from a CLK fall after %0.3f ns", name, width));
    endtask

    initial
        for (int i = 0; i < 4; i++)
            enable_rise[i] = -1.0;

    always @(posedge wle)  enable_rose(0, "wle");
    always @(posedge wwle) enable_rose(1, "wwle");
    always @(posedge wde)  enable_rose(2, "wde");
    always @(posedge sne)  enable_rose(3, "sne");
    always @(negedge wle)  enable_fell(0, "wle");
    always @(negedge wwle) enable_fell(1, "wwle");
    always @(negedge wde)  enable_fell(2, "wde");
    always @(negedge sne)  enable_fell(3, "sne");

    // ------------------------------------------------------------------------
    // Sampler: unknown outputs, precharge and enable phase
    // ------------------------------------------------------------------------
    task automatic count_unknown(input logic [15:0] value, input string name);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN %-8s at %12.3f ns: %s reads %b", case_name, $realtime, name, value);
        end
    endtask

    logic any_enable;

    initial begin
        #(SAMPLE_OFFSET);
        forever begin
            if (monitoring) begin
                samples++;
                any_enable = wle | wwle | wde | sne;

                if (rst_n === 1'b1 && ready === 1'b1) begin
                    count_unknown(q,    "q");
                    count_unknown(pch,  "pch");
                    count_unknown(wle,  "wle");
                    count_unknown(wwle, "wwle");
                    count_unknown(wde,  "wde");
                    count_unknown(sne,  "sne");
                    count_unknown(a_q,  "a_q");
                    count_unknown(d_q,  "d_q");
                end

                if (any_enable === 1'b1 && ready !== 1'b1)
                    fail("enable high while ready is low");
                if (any_enable === 1'b1 && clk === 1'b0)
                    fail("enable high in the CLK low phase");
                if (pch === 1'b0 && any_enable === 1'b0 && ret_seen === 1'b0)
                    fail("precharge off with no enable and no retention");
                if (pch === 1'b1 && (any_enable === 1'b1 || ret_seen === 1'b1))
                    fail(any_enable ? "precharge on during an enable" : "precharge on in retention");
            end
            #(HIGH);
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus tasks
    // ------------------------------------------------------------------------
    // One clock period: inputs, rise LEAD later, fall HIGH after that
    task automatic cycle(input logic read, input logic write, input logic [3:0] address,
                         input logic [15:0] data);
        rd = read;
        wr = write;
        a  = address;
        d  = data;
        #(LEAD) clk = 1'b1;
        #(HIGH) clk = 1'b0;
        #(PERIOD - LEAD - HIGH);
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] data);
        cycle(1'b0, 1'b1, address, data);
    endtask

    task automatic read_word(input logic [3:0] address);
        cycle(1'b1, 1'b0, address, ~d);
    endtask

    task automatic idle(input int periods);
        repeat (periods)
            cycle(1'b0, 1'b0, a, d);
    endtask

    // Clock stopped low
    task automatic stopped(input int periods);
        rd = 1'b0;
        wr = 1'b0;
        #(periods * PERIOD);
    endtask

    task automatic readback_all();
        for (int i = 0; i < 16; i++)
            read_word(i[3:0]);
    endtask

    // RET steps at the next rising edge plus offset
    task automatic ret_at_edge(input logic level, input real offset);
        fork
            begin
                #(LEAD + offset);
                ret = level;
            end
        join_none
    endtask

    // RST_N falls this far into the next period
    task automatic reset_at(input real delay);
        fork
            begin
                #(delay);
                rst_n = 1'b0;
            end
        join_none
    endtask

    task automatic ramp_vdd(input real target, input int steps);
        real start;
        start = vdd;
        for (int i = 1; i <= steps; i++) begin
            #(PERIOD);
            vdd = start + (target - start) * i / steps;
        end
    endtask

    // A reset that should find a toggle pair odd
    task automatic odd_toggle(input int count, input string kind);
        if (count % 2 == 0)
            fail($sformatf("bench reached the reset after %0d %s, not an odd number", count, kind));
    endtask

    // Distinct write data
    logic [15:0] pattern = 16'h1d2b;

    function automatic logic [15:0] next_pattern();
        pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        return pattern;
    endfunction

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // RET offsets from the rising edge, in ns
    function automatic real r13_offset(input int index);
        case (index)
            0:       return -0.100;
            1:       return -0.050;
            2:       return -0.010;
            3:       return  0.0;
            4:       return  0.010;
            5:       return  0.050;
            default: return  0.100;
        endcase
    endfunction

    int          seed = SEED;
    int          draw;
    logic [3:0]  row, other;
    logic [15:0] value;
    logic        raw_rd, raw_wr;

    initial begin
        if ($test$plusargs("seed"))
            void'($value$plusargs("seed=%d", seed));
        $display("seed = %0d", seed);

        // Reset and first access: the first two edges after RST_N refuse
        case_name = "reset";
        #(SETTLE);
        monitoring = 1'b1;
        idle(3);
        rst_n = 1'b1;
        write_word(4'd0, 16'hdead);
        write_word(4'd1, 16'hbeef);
        for (int i = 0; i < 16; i++)
            write_word(i[3:0], next_pattern());
        readback_all();

        // RD and WR together: the write wins and Q keeps the last read
        case_name = "rd_wr";
        write_word(4'd3, 16'h0f0f);
        read_word(4'd7);
        cycle(1'b1, 1'b1, 4'd3, 16'hf0f0);
        idle(1);
        cycle(1'b1, 1'b1, 4'd7, 16'h3c3c);
        read_word(4'd3);
        read_word(4'd7);

        // RET rules: two edges after RET rises accept, two after it falls refuse
        case_name = "ret_rules";
        ret = 1'b1;
        write_word(4'd5, 16'h5555);
        read_word(4'd5);
        write_word(4'd6, 16'h6666);
        read_word(4'd6);
        idle(2);
        stopped(2);
        ret = 1'b0;
        stopped(2);
        write_word(4'd6, 16'h9999);
        read_word(4'd5);
        read_word(4'd6);
        ret = 1'b1;
        idle(3);
        ret = 1'b0;
        write_word(4'd8, 16'h8888);
        write_word(4'd8, 16'h7777);
        read_word(4'd8);
        readback_all();

        // C1: RET rises in the high phase of a write, retention at 0.7 V
        case_name = "C1";
        fork
            begin
                #(LEAD + 5.0);
                ret = 1'b1;
            end
        join_none
        write_word(4'd9, 16'ha5c3);
        write_word(4'd10, 16'h3ca5);
        read_word(4'd9);
        write_word(4'd11, 16'h0000);
        stopped(2);
        ramp_vdd(VDD_RETENTION, 40);
        stopped(80);
        ramp_vdd(VDD_RUN, 40);
        stopped(2);
        ret = 1'b0;
        stopped(2);
        write_word(4'd12, 16'hffff);
        read_word(4'd11);
        read_word(4'd9);
        readback_all();

        // R13: RET near the edge of writes that flip every address bit
        case_name = "R13";
        for (int i = 0; i < 7; i++) begin
            row   = i[3:0] + 4'd1;
            other = ~row;
            write_word(row,   next_pattern());
            write_word(other, next_pattern());
            ret_at_edge(1'b1, r13_offset(i));
            write_word(row,   next_pattern());
            write_word(other, next_pattern());
            write_word(row,   next_pattern());
            write_word(other, next_pattern());
            stopped(2);
            ret = 1'b0;
            stopped(2);
            idle(2);
            readback_all();
        end
        for (int i = 0; i < 7; i++) begin
            row   = i[3:0] + 4'd8;
            other = ~row;
            ret   = 1'b1;
            idle(3);
            write_word(row,   next_pattern());
            write_word(other, next_pattern());
            ret_at_edge(1'b0, r13_offset(i));
            write_word(row,   next_pattern());
            write_word(other, next_pattern());
            write_word(row,   next_pattern());
            write_word(other, next_pattern());
            write_word(row,   next_pattern());
            readback_all();
        end

        // R5: reset after odd numbers of writes and reads, and during a write
        case_name = "R5";
        write_word(4'd2, next_pattern());
        if (writes_since_reset % 2 == 0)
            write_word(4'd2, next_pattern());
        odd_toggle(writes_since_reset, "writes");
        rst_n = 1'b0;
        idle(3);
        rst_n = 1'b1;
        write_word(4'd3, next_pattern());
        write_word(4'd4, next_pattern());
        read_word(4'd2);
        write_word(4'd3, next_pattern());
        write_word(4'd4, next_pattern());
        write_word(4'd5, next_pattern());
        odd_toggle(writes_since_reset, "writes");
        stopped(1);
        rst_n = 1'b0;
        stopped(2);
        rst_n = 1'b1;
        stopped(1);
        write_word(4'd6, next_pattern());
        write_word(4'd7, next_pattern());
        read_word(4'd5);
        odd_toggle(reads_since_reset, "reads");
        rst_n = 1'b0;
        idle(2);
        rst_n = 1'b1;
        idle(2);
        read_word(4'd6);
        reset_at(LEAD + 5.0);
        write_word(4'd6, next_pattern());
        known[6] = 1'b0;
        idle(2);
        rst_n = 1'b1;
        idle(2);
        write_word(4'd6, next_pattern());
        readback_all();

        // Random reads and writes against the scoreboard
        case_name = "random";
        for (int i = 0; i < RANDOM_CYCLES; i++) begin
            draw   = $random(seed);
            row    = draw[3:0];
            value  = draw[31:16];
            raw_rd = 1'b0;
            raw_wr = 1'b0;
            case (draw[11:4] % 100)
                0,  1,  2,  3,  4,  5:  ;
                6,  7,  8,  9, 10, 11, 12, 13:  begin raw_rd = 1'b1; raw_wr = 1'b1; end
                default:
                    if (draw[12]) raw_wr = 1'b1;
                    else          raw_rd = 1'b1;
            endcase
            cycle(raw_rd, raw_wr, row, value);
        end
        readback_all();
        idle(2);

        // Checks that never ran count as failures
        case_name = "bench";
        if (reads_checked != reads_expected)
            fail($sformatf("%0d reads accepted, %0d checked", reads_expected, reads_checked));
        if (reads_checked < RANDOM_CYCLES / 4 || pulses_measured < RANDOM_CYCLES)
            fail($sformatf("only %0d reads and %0d pulses checked", reads_checked, pulses_measured));
        if (reset_cuts != 3)
            fail($sformatf("%0d enables cut by a reset, expected 3", reset_cuts));

        $display("checked: %0d reads, %0d writes, %0d enable pulses, %0d samples",
                 reads_checked, writes_seen, pulses_measured, samples);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
