// ============================================================================
// rawhide_model.sv  Real-number model of the rawhide-store macro
// ============================================================================

`timescale 1ns / 1ps

module rawhide_model #(
    parameter int ADDR_WIDTH = 4
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  ret,
    input  logic                  rd,
    input  logic                  wr,
    input  logic [ADDR_WIDTH-1:0] a,
    input  logic [15:0]           d,
    input  logic                  bist_en,
    output logic [15:0]           q,
    output logic                  bist_done,
    output logic                  bist_fail,
    output logic [ADDR_WIDTH-1:0] bist_addr,
    input  real                   vdd
);

    localparam int WORDS = 2 ** ADDR_WIDTH;

    // ------------------------------------------------------------------------
    // Controller and self-test engine
    // ------------------------------------------------------------------------
    logic                  pch, wle, wwle, wde, sne;
    logic [ADDR_WIDTH-1:0] a_q;
    logic [15:0]           d_q;

    rawhide_ctrl_bist #(
        .ADDR_WIDTH (ADDR_WIDTH)
    ) control (
        .clk       (clk),
        .rst_n     (rst_n),
        .ret       (ret),
        .rd        (rd),
        .wr        (wr),
        .a         (a),
        .d         (d),
        .bist_en   (bist_en),
        .q         (q),
        .pch       (pch),
        .wle       (wle),
        .wwle      (wwle),
        .wde       (wde),
        .sne       (sne),
        .a_q       (a_q),
        .d_q       (d_q),
        .bist_done (bist_done),
        .bist_fail (bist_fail),
        .bist_addr (bist_addr)
    );

    // ------------------------------------------------------------------------
    // Parameters from scripts/characterize.py
    // ------------------------------------------------------------------------
    real reference_v;
    real controller_reserve_ns;
    real controller_ns, controller_v, controller_vt, controller_alpha;
    real bridge_ns;
    real enable_ns, enable_vt, enable_alpha;
    real decode_ns, decode_vt, decode_alpha;
    real split_ns,  split_vt,  split_alpha;
    real sense_ns,  sense_vt,  sense_alpha;
    real latch_ns,  latch_vt,  latch_alpha;
    real read_fail_v;
    real hold_fail_v;
    real write_fail_v;

    localparam int PARAMETER_COUNT = 25;

    task automatic load_parameters;
        string path, line, name, extra;
        real   value;
        int    file, code, index;
        bit    given [PARAMETER_COUNT];

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "rawhide_model: no +model_params=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "rawhide_model: cannot open parameter file %s", path);
        foreach (given[i])
            given[i] = 1'b0;

        while ($fgets(line, file)) begin
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            name  = "";
            extra = "";
            code  = $sscanf(line, "%s %f %s", name, value, extra);
            if (code <= 0)
                continue;
            if (code != 2)
                $fatal(1, "rawhide_model: %s: cannot read the line '%s'", path, line);
            if      (name == "reference_v"          ) begin reference_v           = value; index =  0; end
            else if (name == "controller_reserve_ns") begin controller_reserve_ns = value; index =  1; end
            else if (name == "controller_ns"        ) begin controller_ns         = value; index =  2; end
            else if (name == "controller_v"         ) begin controller_v          = value; index =  3; end
            else if (name == "controller_vt"        ) begin controller_vt         = value; index =  4; end
            else if (name == "controller_alpha"     ) begin controller_alpha      = value; index =  5; end
            else if (name == "enable_ns"            ) begin enable_ns             = value; index =  6; end
            else if (name == "enable_vt"            ) begin enable_vt             = value; index =  7; end
            else if (name == "enable_alpha"         ) begin enable_alpha          = value; index =  8; end
            else if (name == "decode_ns"            ) begin decode_ns             = value; index =  9; end
            else if (name == "decode_vt"            ) begin decode_vt             = value; index = 10; end
            else if (name == "decode_alpha"         ) begin decode_alpha          = value; index = 11; end
            else if (name == "split_ns"             ) begin split_ns              = value; index = 12; end
            else if (name == "split_vt"             ) begin split_vt              = value; index = 13; end
            else if (name == "split_alpha"          ) begin split_alpha           = value; index = 14; end
            else if (name == "sense_ns"             ) begin sense_ns              = value; index = 15; end
            else if (name == "sense_vt"             ) begin sense_vt              = value; index = 16; end
            else if (name == "sense_alpha"          ) begin sense_alpha           = value; index = 17; end
            else if (name == "latch_ns"             ) begin latch_ns              = value; index = 18; end
            else if (name == "latch_vt"             ) begin latch_vt              = value; index = 19; end
            else if (name == "latch_alpha"          ) begin latch_alpha           = value; index = 20; end
            else if (name == "read_fail_v"          ) begin read_fail_v           = value; index = 21; end
            else if (name == "hold_fail_v"          ) begin hold_fail_v           = value; index = 22; end
            else if (name == "write_fail_v"         ) begin write_fail_v          = value; index = 23; end
            else if (name == "bridge_ns"            ) begin bridge_ns             = value; index = 24; end
            else
                $fatal(1, "rawhide_model: %s: unknown parameter %s", path, name);
            if (given[index])
                $fatal(1, "rawhide_model: %s: %s given twice", path, name);
            given[index] = 1'b1;
        end
        $fclose(file);

        foreach (given[i])
            if (!given[i])
                $fatal(1, "rawhide_model: %s: parameter number %0d of the list is missing", path, i);
        if (reference_v <= 0.0)
            $fatal(1, "rawhide_model: reference_v must be positive");
        if (bridge_ns < 0.0)
            $fatal(1, "rawhide_model: bridge_ns must not be negative");
    endtask

    // ------------------------------------------------------------------------
    // Access time
    // ------------------------------------------------------------------------
    // Alpha-power law scaled from the supply at which the delay was measured;
    // a stage with no drive above its threshold returns -1.
    function automatic real scaled(real delay_ref, real vt, real alpha, real supply_ref, real supply);
        if (supply <= vt)
            return -1.0;
        return delay_ref * (supply / ((supply - vt) ** alpha))
                         / (supply_ref / ((supply_ref - vt) ** alpha));
    endfunction

    function automatic real stage(real delay_ref, real vt, real alpha, real supply);
        return scaled(delay_ref, vt, alpha, reference_v, supply);
    endfunction

    // The controller's read start is measured at the corner's own supply. The
    // reserve is kept for its flip-flops where the measured delay is smaller.
    function automatic real controller_delay(real supply);
        real delay;
        delay = scaled(controller_ns, controller_vt, controller_alpha, controller_v, supply);
        if (delay < 0.0)
            return -1.0;
        return delay > controller_reserve_ns ? delay : controller_reserve_ns;
    endfunction

    // The bridges of the cosimulated controller add bridge_ns ahead of the
    // enable stage in the transistor benches, and it does not scale with VDD.
    function automatic real access_ns(real supply);
        real parts [5];
        parts[0] = stage(enable_ns, enable_vt, enable_alpha, supply);
        parts[1] = stage(decode_ns, decode_vt, decode_alpha, supply);
        parts[2] = stage(split_ns,  split_vt,  split_alpha,  supply);
        parts[3] = stage(sense_ns,  sense_vt,  sense_alpha,  supply);
        parts[4] = stage(latch_ns,  latch_vt,  latch_alpha,  supply);
        access_ns = controller_delay(supply);
        if (access_ns < 0.0)
            return -1.0;
        access_ns += bridge_ns;
        foreach (parts[i]) begin
            if (parts[i] < 0.0)
                return -1.0;
            access_ns += parts[i];
        end
    endfunction

    // ------------------------------------------------------------------------
    // Array and output
    // ------------------------------------------------------------------------
    // The array powers up unknown. The transistor SR latches power up at
    // random; q starts at 0 here, so an unknown q after reset means a fault.
    logic [15:0] words [WORDS];
    realtime     clock_rise;
    bit          ready_to_run;

    initial begin
        q = 16'h0000;
        foreach (words[i])
            words[i] = 'x;
        clock_rise = 0;
        load_parameters();
        ready_to_run = 1'b1;
    end

    always @(posedge clk)
        clock_rise = $realtime;

    // Data is lost once the supply falls below the hold boundary
    always @(vdd)
        if (ready_to_run && vdd < hold_fail_v)
            foreach (words[i])
                words[i] = 'x;

    // A write below the write boundary leaves the word unknown
    always @(posedge wwle)
        words[a_q] = (vdd < hold_fail_v || vdd < write_fail_v) ? 'x : d_q;

    // A read below the read boundary, or below a stage threshold, gives x at
    // once. A good read lands access_ns after the CLK rise.
    always @(posedge sne) begin : read
        real         access, wait_ns;
        logic [15:0] word;

        access = access_ns(vdd);
        if (vdd < read_fail_v || access < 0.0) begin
            q <= 'x;
        end else begin
            word    = words[a_q];
            wait_ns = access - ($realtime - clock_rise);
            if (wait_ns < 0.0)
                wait_ns = 0.0;
            q <= #(wait_ns) word;
        end
    end

endmodule
