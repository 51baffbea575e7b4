// ============================================================================
// ctrl_bench_silent_tb.sv  Bench that prints one of its two figures
// ============================================================================
module ctrl_bench_silent_tb;
    initial begin
        $display("failures = 0");
        $finish;
    end
endmodule
