// ============================================================================
// rawhide_march_tb.sv  Self-checking March C- testbench around the model
// ============================================================================
`timescale 1ns / 1ps

module rawhide_march_tb #(
    parameter int ADDR_WIDTH = 4
);

    // ------------------------------------------------------------------------
    // Timing, supply and run length
    // ------------------------------------------------------------------------
    localparam real PERIOD        = 25.0;
    localparam real HIGH          = PERIOD / 2;
    localparam real LEAD          = PERIOD / 4;
    localparam real FIRST_RISE    = 10.0;
    localparam real SETTLE        = 0.001;
    localparam real Q_CHECK       = PERIOD - 0.1;
    localparam real SAMPLE_OFFSET = 3.0;
    localparam real TOLERANCE     = 0.1;
    localparam real VDD_RUN       = 1.2;
    localparam real VDD_RETENTION = 0.7;

    localparam int WORDS      = 2 ** ADDR_WIDTH;
    localparam int OPERATIONS = 10 * WORDS;
    localparam int TEST_EDGES = OPERATIONS + 1;
    localparam int LAST_START = 9 * WORDS;
    localparam int EDGE_LIMIT = 60 * OPERATIONS + 2000;

    // Upset after the last element has started, read only by that element
    localparam int UPSET_WORD = WORDS - 2;
    localparam int UPSET_BIT  = 9;

    // Inputs change LEAD before a rising edge (a slot). The sampler runs
    // SAMPLE_OFFSET after each half-period mark, away from inputs and edges.

    // ------------------------------------------------------------------------
    // Macro model
    // ------------------------------------------------------------------------
    logic                  clk     = 1'b0;
    logic                  rst_n   = 1'b1;
    logic                  ret     = 1'b0;
    logic                  rd      = 1'b0;
    logic                  wr      = 1'b0;
    logic [ADDR_WIDTH-1:0] a       = '0;
    logic [15:0]           d       = '0;
    logic                  bist_en = 1'b0;
    logic [15:0]           q;
    logic                  bist_done;
    logic                  bist_fail;
    logic [ADDR_WIDTH-1:0] bist_addr;
    real                   vdd     = VDD_RUN;

    rawhide_model #(
        .ADDR_WIDTH (ADDR_WIDTH)
    ) dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .ret       (ret),
        .rd        (rd),
        .wr        (wr),
        .a         (a),
        .d         (d),
        .bist_en   (bist_en),
        .q         (q),
        .bist_done (bist_done),
        .bist_fail (bist_fail),
        .bist_addr (bist_addr),
        .vdd       (vdd)
    );

    // Controller
    wire                  pch   = dut.control.controller.pch;
    wire                  wle   = dut.control.controller.wle;
    wire                  wwle  = dut.control.controller.wwle;
    wire                  wde   = dut.control.controller.wde;
    wire                  sne   = dut.control.controller.sne;
    wire [ADDR_WIDTH-1:0] a_q   = dut.control.controller.a_q;
    wire [15:0]           d_q   = dut.control.controller.d_q;
    wire                  ready = dut.control.controller.ready;

    // Engine outputs and state
    wire                  test_active  = dut.control.march.active;
    wire                  test_rd      = dut.control.march.rd;
    wire                  test_wr      = dut.control.march.wr;
    wire [ADDR_WIDTH-1:0] test_a       = dut.control.march.a;
    wire [15:0]           test_d       = dut.control.march.d;
    wire                  test_enabled = dut.control.march.enabled;
    wire [2:0]            test_element = dut.control.march.element;
    wire [ADDR_WIDTH-1:0] test_address = dut.control.march.address;
    wire                  test_second  = dut.control.march.second;
    wire                  test_running = dut.control.march.running;
    wire                  test_check   = dut.control.march.check;

    initial begin
        #(FIRST_RISE);
        forever begin
            clk = 1'b1;
            #(HIGH);
            clk = 1'b0;
            #(PERIOD - HIGH);
        end
    end

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------
    string case_name = "reset";
    bit    defect_run;
    int    failures        = 0;
    int    unknown_outputs = 0;
    int    tests_passed    = 0;
    int    reads_expected  = 0;
    int    reads_checked   = 0;
    int    pulses_measured = 0;
    int    reset_cuts      = 0;
    int    clear_checks    = 0;
    int    samples         = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %-16s at %12.3f ns: %s", case_name, $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // March C- reference
    // ------------------------------------------------------------------------
    // w0 up; r0 w1 up; r1 w0 up; r0 w1 down; r1 w0 down; r0 up
    task automatic march_step(input int index, output bit is_read, output int address, output bit ones);
        int offset, pair, position;
        if (index < WORDS) begin
            is_read = 1'b0;
            address = index;
            ones    = 1'b0;
        end else if (index < LAST_START) begin
            offset   = index - WORDS;
            pair     = offset / (2 * WORDS);
            position = (offset % (2 * WORDS)) / 2;
            is_read  = offset % 2 == 0;
            address  = pair < 2 ? position : WORDS - 1 - position;
            ones     = pair % 2 == 0 ? !is_read : is_read;
        end else begin
            is_read = 1'b1;
            address = index - LAST_START;
            ones    = 1'b0;
        end
    endtask

    function automatic string access_name(input logic is_read);
        if (is_read === 1'b1)
            return "read";
        return "write";
    endfunction

    function automatic string step_text(input bit is_read, input int address, input bit ones);
        return $sformatf("%s%0d at %0d", is_read ? "r" : "w", ones, address);
    endfunction

    // ------------------------------------------------------------------------
    // Edge counts and reference ready
    // ------------------------------------------------------------------------
    int      edge_count          = 0;
    int      edges_since_release = 0;
    bit      reset_seen          = 1'b0;
    realtime last_rise           = -1.0;
    realtime last_fall           = -1.0;
    realtime last_reset          = -1.0;
    logic    ready_ref;

    always @(negedge rst_n) begin
        reset_seen          = 1'b1;
        last_reset          = $realtime;
        edges_since_release = 0;
    end

    always @(posedge clk) begin
        last_rise = $realtime;
        edge_count++;
        if (rst_n === 1'b1)
            edges_since_release++;
        if (edge_count > EDGE_LIMIT)
            $fatal(1, "rawhide_march_tb: no end after %0d rising edges", EDGE_LIMIT);
    end

    always @(negedge clk)
        last_fall = $realtime;

    // Ready returns at the second rising edge after RST_N rises
    assign ready_ref = reset_seen && rst_n === 1'b1 && edges_since_release >= 2;

    // ------------------------------------------------------------------------
    // Accepted operations against March C-
    // ------------------------------------------------------------------------
    // A test starts at operation 0. After an interruption the bench sets
    // expect_restart, and the next access must be the first write again.
    bit          engine_expected = 1'b0;
    bit          expect_restart  = 1'b0;
    bit          pin_access      = 1'b0;
    bit          pin_read;
    int          operation       = 0;
    int          restarts        = 0;
    int          last_operation_edge = -1;
    int          sample_edge     = -1;
    int          done_edge       = -1;
    bit          upset_done      = 1'b0;
    logic [15:0] pin_data;
    logic [15:0] q_expected;

    bit          step_read, step_ones;
    int          step_address;
    logic        seen_write, seen_read, read_here;

    task automatic check_step();
        if (operation >= OPERATIONS) begin
            fail($sformatf("access %s at %0d after the last operation", access_name(seen_read), a_q));
            return;
        end
        march_step(operation, step_read, step_address, step_ones);
        if (seen_read !== step_read || a_q !== step_address[ADDR_WIDTH-1:0] ||
            (!step_read && d_q !== {16{step_ones}}))
            fail($sformatf("operation %0d is %s at %0d with D %h, expected %s", operation,
                           access_name(seen_read), a_q, d_q,
                           step_text(step_read, step_address, step_ones)));
        if (step_read) begin
            q_expected = {16{step_ones}};
            if (upset_done && step_address == UPSET_WORD)
                q_expected[UPSET_BIT] = !q_expected[UPSET_BIT];
            read_here = !defect_run;
        end
        last_operation_edge = edge_count;
        operation++;
    endtask

    always @(posedge clk) begin : operation_check
        #(SETTLE);
        seen_write = wwle;
        seen_read  = sne;
        read_here  = 1'b0;

        if (seen_write === 1'b1 || seen_read === 1'b1) begin
            if (seen_write === 1'b1 && seen_read === 1'b1) begin
                fail("write and sense enable together");
            end else if (pin_access) begin
                if (seen_read !== pin_read || a_q !== a || (!pin_read && d_q !== pin_data))
                    fail($sformatf("pin %s at %0d registered as %s at %0d", access_name(pin_read),
                                   a, access_name(seen_read), a_q));
                q_expected = pin_data;
                read_here  = pin_read;
            end else if (!engine_expected) begin
                fail($sformatf("%s at %0d with no test running", access_name(seen_read), a_q));
            end else begin
                if (expect_restart) begin
                    expect_restart = 1'b0;
                    restarts++;
                    operation = 0;
                end
                check_step();
            end
        end else if (pin_access) begin
            fail($sformatf("pin %s at %0d refused", access_name(pin_read), a));
        end

        // Q at the end of the cycle
        if (read_here) begin
            reads_expected++;
            #(Q_CHECK - SETTLE);
            reads_checked++;
            if (q !== q_expected)
                fail($sformatf("read gave %h, expected %h", q, q_expected));
        end
    end

    // ------------------------------------------------------------------------
    // BIST_DONE and BIST_FAIL
    // ------------------------------------------------------------------------
    bit fail_expected = 1'b0;

    always @(posedge bist_done) begin
        done_edge = edge_count;
        if (operation != OPERATIONS)
            fail($sformatf("BIST_DONE after %0d of %0d operations", operation, OPERATIONS));
        else if (done_edge != last_operation_edge + 1)
            fail($sformatf("BIST_DONE %0d edges after the last operation", done_edge - last_operation_edge));
    end

    always @(posedge bist_fail)
        if (!fail_expected)
            fail($sformatf("BIST_FAIL on a good array, BIST_ADDR %0d", bist_addr));

    // ------------------------------------------------------------------------
    // Enable pulse widths
    // ------------------------------------------------------------------------
    // Every enable runs its whole high phase, unless RST_N cuts it
    realtime enable_rise [0:3];

    task automatic enable_rose(input int index, input string name);
        enable_rise[index] = $realtime;
        if (ready !== 1'b1)
            fail($sformatf("%s rose while ready is low", name));
        if ($realtime != last_rise)
            fail($sformatf("%s rose away from a CLK rise", name));
    endtask

    task automatic enable_fell(input int index, input string name);
        realtime width;
        if (enable_rise[index] < 0.0)
            return;
        width              = $realtime - enable_rise[index];
        enable_rise[index] = -1.0;
        pulses_measured++;
        if ($realtime == last_reset) begin
            reset_cuts++;
            return;
        end
        if (width < HIGH - TOLERANCE)
            fail($sformatf("runt %s pulse of %0.3f ns", name, width));
        if ($realtime != last_fall)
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
    // Sampler: unknown outputs and the clear state
    // ------------------------------------------------------------------------
    task automatic count_unknown(input logic [15:0] value, input string name);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN %-16s at %12.3f ns: %s reads %b", case_name, $realtime, name, value);
        end
    endtask

    task automatic clear_check(input logic [15:0] value, input string name);
        if (value !== '0)
            fail($sformatf("%s is %b while ready is low", name, value));
    endtask

    initial begin
        #(SAMPLE_OFFSET);
        forever begin
            if (reset_seen) begin
                samples++;

                // Engine and BIST ports from the first reset on
                count_unknown(bist_done,    "bist_done");
                count_unknown(bist_fail,    "bist_fail");
                count_unknown(bist_addr,    "bist_addr");
                count_unknown(test_active,  "engine active");
                count_unknown(test_rd,      "engine rd");
                count_unknown(test_wr,      "engine wr");
                count_unknown(test_a,       "engine a");
                count_unknown(test_d,       "engine d");

                // Controller and Q once ready
                if (ready_ref === 1'b1) begin
                    count_unknown(q,    "q");
                    count_unknown(pch,  "pch");
                    count_unknown(wle,  "wle");
                    count_unknown(wwle, "wwle");
                    count_unknown(wde,  "wde");
                    count_unknown(sne,  "sne");
                    count_unknown(a_q,  "a_q");
                    count_unknown(d_q,  "d_q");
                end

                if (ready !== ready_ref)
                    fail($sformatf("ready is %b, expected %b", ready, ready_ref));

                if (ready_ref === 1'b0) begin
                    clear_checks++;
                    clear_check(bist_done,    "BIST_DONE");
                    clear_check(bist_fail,    "BIST_FAIL");
                    clear_check(bist_addr,    "BIST_ADDR");
                    clear_check(test_active,  "engine active");
                    clear_check(test_enabled, "engine enabled");
                    clear_check(test_element, "engine element");
                    clear_check(test_address, "engine address");
                    clear_check(test_second,  "engine second");
                    clear_check(test_running, "engine running");
                    clear_check(test_check,   "engine check");
                end
            end
            #(HIGH);
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus tasks
    // ------------------------------------------------------------------------
    // To the slot after the next n rising edges
    task automatic cycles(input int count);
        repeat (count)
            @(posedge clk);
        #(PERIOD - LEAD);
    endtask

    // From anywhere to the next slot
    task automatic to_slot();
        realtime since;
        since = $realtime - last_rise;
        if (since > PERIOD - LEAD)
            cycles(1);
        else if (since < PERIOD - LEAD)
            #(PERIOD - LEAD - since);
    endtask

    task automatic pin_cycle(input bit read, input int address, input logic [15:0] data);
        rd         = read;
        wr         = !read;
        a          = address[ADDR_WIDTH-1:0];
        d          = read ? ~data : data;
        pin_read   = read;
        pin_data   = data;
        pin_access = 1'b1;
        cycles(1);
        pin_access = 1'b0;
        rd         = 1'b0;
        wr         = 1'b0;
    endtask

    // Nonzero data in every word, so that a lost write of zeros shows
    task automatic fill_words();
        for (int i = 0; i < WORDS; i++)
            pin_cycle(1'b0, i, 16'ha5a5 ^ (16'h0101 * i[15:0]) ^ 16'h8000);
    endtask

    task automatic start_test();
        operation       = 0;
        restarts        = 0;
        expect_restart  = 1'b0;
        done_edge       = -1;
        engine_expected = 1'b1;
        bist_en         = 1'b1;
        sample_edge     = edge_count + 1;
    endtask

    // Wait for BIST_DONE, at most a given number of edges, and stay at a slot
    task automatic wait_done(input int limit);
        int waited;
        waited = 0;
        while (bist_done !== 1'b1 && waited < limit) begin
            cycles(1);
            waited++;
        end
        if (bist_done !== 1'b1)
            fail($sformatf("no BIST_DONE within %0d edges", limit));
    endtask

    task automatic expect_pass(input int expected_restarts);
        if (bist_done !== 1'b1 || bist_fail !== 1'b0 || bist_addr !== '0)
            fail($sformatf("test ended with BIST_DONE %b BIST_FAIL %b BIST_ADDR %0d",
                           bist_done, bist_fail, bist_addr));
        else if (operation != OPERATIONS)
            fail($sformatf("test passed after %0d of %0d operations", operation, OPERATIONS));
        else if (restarts != expected_restarts)
            fail($sformatf("test started again %0d times, expected %0d", restarts, expected_restarts));
        else
            tests_passed++;
    endtask

    // BIST_EN low, then BIST_DONE low by the second edge
    task automatic stop_test();
        bist_en = 1'b0;
        cycles(1);
        engine_expected = 1'b0;
        cycles(1);
        if (bist_done !== 1'b0)
            fail("BIST_DONE still high two edges after BIST_EN fell");
    endtask

    // The operation counter reaches count, then the next slot
    task automatic wait_operation(input int count);
        int waited;
        waited = 0;
        while (operation < count && waited < 2 * OPERATIONS) begin
            cycles(1);
            waited++;
        end
        if (operation < count)
            fail($sformatf("operation %0d never reached", count));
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

    task automatic ramp_vdd(input real target, input int steps);
        real start;
        start = vdd;
        for (int i = 1; i <= steps; i++) begin
            cycles(1);
            vdd = start + (target - start) * i / steps;
        end
    endtask

    task automatic expect_idle(input int count, input string what);
        repeat (count) begin
            cycles(1);
            if (bist_done !== 1'b0 || bist_fail !== 1'b0)
                fail($sformatf("BIST_DONE %b BIST_FAIL %b %s", bist_done, bist_fail, what));
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // RET offsets from the rising edge, in ns
    function automatic real ret_offset(input int index);
        case (index)
            0:       return -0.100;
            1:       return  0.0;
            2:       return  0.100;
            default: return  5.0;
        endcase
    endfunction

    int length;

    initial begin
        defect_run = $test$plusargs("defect");
        $display("words = %0d", WORDS);
        $display("operations = %0d", OPERATIONS);

        // Reset: every engine output and BIST port known and clear
        case_name = "reset";
        #0.5 rst_n = 1'b0;
        #(FIRST_RISE - LEAD - 0.5);
        cycles(2);
        rst_n = 1'b1;
        cycles(4);
        if (bist_done !== 1'b0 || bist_fail !== 1'b0 || bist_addr !== '0 || test_active !== 1'b0)
            fail("BIST ports not clear after reset");

        // A whole test with junk on the pins, which the engine replaces
        case_name = "whole";
        fail_expected = defect_run;
        start_test();
        cycles(1);
        rd = 1'b1;
        wr = 1'b1;
        a  = 1;
        d  = 16'h5a5a;
        wait_done(TEST_EDGES + 4);
        length = done_edge - sample_edge;
        if (length != TEST_EDGES)
            fail($sformatf("test took %0d edges, expected %0d", length, TEST_EDGES));

        if (defect_run) begin
            if (bist_done !== 1'b1 || operation != OPERATIONS)
                fail($sformatf("defect run ended after %0d operations", operation));
            if (bist_fail === 1'b1)
                $display("caught_address = %0d", bist_addr);
            else
                $display("caught_address = none");
        end else begin
            expect_pass(0);
            repeat (5) begin
                cycles(1);
                if (bist_done !== 1'b1)
                    fail("BIST_DONE fell with BIST_EN high");
            end
            rd = 1'b0;
            wr = 1'b0;
            stop_test();

            // BIST_EN raised in retention at 0.7 V: nothing moves until RET falls
            case_name = "ret_entry";
            ret = 1'b1;
            cycles(4);
            ramp_vdd(VDD_RETENTION, 10);
            start_test();
            expect_idle(20, "in retention");
            if (operation != 0)
                fail($sformatf("%0d operations in retention", operation));
            ramp_vdd(VDD_RUN, 10);
            ret = 1'b0;
            wait_done(TEST_EDGES + 8);
            expect_pass(0);
            stop_test();

            // Review S1: BIST_EN held high across a retention exit, from two
            // slots before RET falls to three after, over distinct data
            case_name = "ret_exit";
            for (int lag = -2; lag <= 3; lag++) begin
                fill_words();
                ret = 1'b1;
                cycles(4);
                for (int slot = -2; slot <= 3; slot++) begin
                    if (slot == 0)
                        ret = 1'b0;
                    if (slot == lag)
                        start_test();
                    cycles(1);
                end
                wait_done(TEST_EDGES + 8);
                expect_pass(0);
                stop_test();
            end

            // RET raised during a test: BIST_DONE low, enables whole, then the
            // test starts again from its first write
            case_name = "ret_during";
            for (int index = 0; index < 4; index++) begin
                start_test();
                wait_operation(index % 2 == 0 ? 4 * WORDS + 6 : 6 * WORDS + 3);
                ret_at_edge(1'b1, ret_offset(index));
                cycles(1);
                expect_idle(6, "during retention");
                expect_restart = 1'b1;
                ret = 1'b0;
                wait_done(TEST_EDGES + 8);
                expect_pass(1);
                stop_test();
            end

            // RST_N during a test, in the high phase of an access
            case_name = "reset_during";
            start_test();
            wait_operation(2 * WORDS + 3);
            fork
                begin
                    #(LEAD + 5.0);
                    rst_n = 1'b0;
                end
            join_none
            cycles(1);
            expect_restart = 1'b1;
            if (bist_done !== 1'b0 || bist_fail !== 1'b0 || bist_addr !== '0)
                fail("BIST ports not clear in reset");
            cycles(1);
            rst_n = 1'b1;
            wait_done(TEST_EDGES + 8);
            expect_pass(1);
            stop_test();
            if (reset_cuts != 3)
                fail($sformatf("%0d enables cut by the reset, expected the 3 of a write", reset_cuts));

            // BIST_EN dropped in the middle: the pins take over, and a new
            // test runs from the start
            case_name = "bist_drop";
            start_test();
            wait_operation(5 * WORDS + 2);
            stop_test();
            expect_idle(3, "after BIST_EN fell");
            pin_cycle(1'b0, WORDS - 4, 16'h3c5a);
            pin_cycle(1'b1, WORDS - 4, 16'h3c5a);
            cycles(1);
            start_test();
            wait_done(TEST_EDGES + 4);
            expect_pass(0);
            stop_test();

            // A bit upset after the last element has started
            case_name = "upset";
            start_test();
            wait (operation > LAST_START);
            dut.words[UPSET_WORD] = dut.words[UPSET_WORD] ^ (16'd1 << UPSET_BIT);
            upset_done    = 1'b1;
            fail_expected = 1'b1;
            to_slot();
            wait_done(TEST_EDGES + 4);
            if (bist_done !== 1'b1 || bist_fail !== 1'b1 || bist_addr !== UPSET_WORD[ADDR_WIDTH-1:0]) begin
                fail($sformatf("upset of word %0d gave BIST_DONE %b BIST_FAIL %b BIST_ADDR %0d",
                               UPSET_WORD, bist_done, bist_fail, bist_addr));
                stop_test();
            end else begin
                $display("upset of word %0d caught at address %0d", UPSET_WORD, bist_addr);
                stop_test();
                if (bist_fail !== 1'b1 || bist_addr !== UPSET_WORD[ADDR_WIDTH-1:0])
                    fail("BIST_FAIL or BIST_ADDR cleared by BIST_EN falling");
            end

            // Reset clears the failure
            case_name = "upset_reset";
            rst_n = 1'b0;
            cycles(2);
            rst_n = 1'b1;
            cycles(3);
            if (bist_fail !== 1'b0 || bist_addr !== '0)
                fail("BIST_FAIL or BIST_ADDR kept through reset");
        end
        cycles(2);

        // Checks that never ran count as failures
        case_name = "bench";
        if (reads_checked != reads_expected)
            fail($sformatf("%0d reads accepted, %0d checked", reads_expected, reads_checked));
        if (!defect_run && tests_passed != 14)
            fail($sformatf("%0d tests passed, expected 14", tests_passed));
        if (pulses_measured < 2 * OPERATIONS || clear_checks < 4)
            fail($sformatf("only %0d pulses and %0d clear states checked", pulses_measured, clear_checks));

        $display("checked: test of %0d edges, %0d tests passed, %0d reads, %0d enable pulses, %0d samples",
                 length, tests_passed, reads_checked, pulses_measured, samples);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
