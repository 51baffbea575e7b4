// ============================================================================
// rawhide_march.sv  March C- self-test engine of the rawhide-store macro
// ============================================================================

module rawhide_march #(
    parameter int ADDR_WIDTH = 4,
    parameter int DATA_WIDTH = 16
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  ready,
    input  logic                  open_cycle,
    input  logic                  bist_en,
    input  logic [DATA_WIDTH-1:0] q,
    output logic                  active,
    output logic                  rd,
    output logic                  wr,
    output logic [ADDR_WIDTH-1:0] a,
    output logic [DATA_WIDTH-1:0] d,
    output logic                  bist_done,
    output logic                  bist_fail,
    output logic [ADDR_WIDTH-1:0] bist_addr
);

    // ------------------------------------------------------------------------
    // Elements
    // ------------------------------------------------------------------------
    // w0 up; r0 w1 up; r1 w0 up; r0 w1 down; r1 w0 down; r0 up
    localparam logic [2:0] W0_UP   = 3'd0;
    localparam logic [2:0] R0W1_UP = 3'd1;
    localparam logic [2:0] R1W0_UP = 3'd2;
    localparam logic [2:0] R0W1_DN = 3'd3;
    localparam logic [2:0] R1W0_DN = 3'd4;
    localparam logic [2:0] R0_UP   = 3'd5;
    localparam logic [2:0] TAIL    = 3'd6;

    localparam logic [ADDR_WIDTH-1:0] FIRST = '0;
    localparam logic [ADDR_WIDTH-1:0] LAST  = '1;

    logic [2:0]            element;
    logic [ADDR_WIDTH-1:0] address;
    logic                  second;
    logic                  running;

    logic descending, single, has_read, last_op;
    logic write_ones, read_ones;

    assign descending = element == R0W1_DN || element == R1W0_DN;
    assign single     = element == W0_UP || element == R0_UP;
    assign has_read   = element != W0_UP;
    assign write_ones = element == R0W1_UP || element == R0W1_DN;
    assign read_ones  = element == R1W0_UP || element == R1W0_DN;
    assign last_op    = single || second;

    // ------------------------------------------------------------------------
    // Operation presented to the controller
    // ------------------------------------------------------------------------
    // The controller takes it at every edge where open_cycle is high, and
    // the engine steps on exactly those edges.
    logic enabled;
    logic presenting;
    logic accepted;

    assign active     = enabled;
    assign presenting = enabled && !bist_done && element != TAIL;
    assign accepted   = presenting && open_cycle;

    assign rd = presenting && has_read && !second;
    assign wr = presenting && (!has_read || second);
    assign a  = address;
    assign d  = {DATA_WIDTH{write_ones}};

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // With ready high, open_cycle low means the synchronised RET is high: a
    // test under way ends and starts again from its first write once the
    // controller accepts again. Nothing is left half done, because each
    // accepted access runs its whole high phase in the controller.
    logic                  check;
    logic                  check_ones;
    logic [ADDR_WIDTH-1:0] check_addr;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enabled    <= 1'b0;
            element    <= W0_UP;
            address    <= FIRST;
            second     <= 1'b0;
            running    <= 1'b0;
            check      <= 1'b0;
            check_ones <= 1'b0;
            check_addr <= '0;
            bist_done  <= 1'b0;
            bist_fail  <= 1'b0;
            bist_addr  <= '0;
        end else if (!ready) begin
            enabled    <= 1'b0;
            element    <= W0_UP;
            address    <= FIRST;
            second     <= 1'b0;
            running    <= 1'b0;
            check      <= 1'b0;
            check_ones <= 1'b0;
            check_addr <= '0;
            bist_done  <= 1'b0;
            bist_fail  <= 1'b0;
            bist_addr  <= '0;
        end else begin
            enabled <= bist_en;

            // Q of the read accepted at the previous edge. An unknown Q takes
            // the else branch and fails.
            check <= accepted && rd;
            if (accepted && rd) begin
                check_ones <= read_ones;
                check_addr <= address;
            end
            if (check) begin
                if (q == {DATA_WIDTH{check_ones}}) begin
                end else if (!bist_fail) begin
                    bist_fail <= 1'b1;
                    bist_addr <= check_addr;
                end
            end

            if (!enabled || (running && !open_cycle)) begin
                element   <= W0_UP;
                address   <= FIRST;
                second    <= 1'b0;
                running   <= 1'b0;
                bist_done <= 1'b0;
            end else if (element == TAIL) begin
                running   <= 1'b0;
                bist_done <= 1'b1;
            end else if (accepted) begin
                if (!running) begin
                    running   <= 1'b1;
                    bist_fail <= 1'b0;
                    bist_addr <= '0;
                end
                if (!last_op) begin
                    second <= 1'b1;
                end else begin
                    second <= 1'b0;
                    if (address == (descending ? FIRST : LAST)) begin
                        element <= element + 3'd1;
                        address <= (element == R1W0_UP || element == R0W1_DN) ? LAST : FIRST;
                    end else begin
                        address <= descending ? address - 1'b1 : address + 1'b1;
                    end
                end
            end
        end
    end

endmodule
