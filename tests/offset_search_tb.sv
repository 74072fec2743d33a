// Bench of the offset bench's searcher (run in Verilator): an ideal comparator with a known offset,
// CMP = 1 when the input is below its threshold (as the macro's: the trial level is above the input);
// the tested inputs of each common mode must bracket the offset within 2 units.
`timescale 1ns / 1ps
module offset_search_tb;
    logic clk = 1'b0;
    logic cmp = 1'b0;
    logic [14:0] dq;
    int passed = 0, failed = 0;
    offset_search dut (.din({clk, cmp}), .dq(dq));
    always #500 clk = ~clk;
    wire signed [9:0] w = dq[12:3];
    wire latch = dq[2];
    int offs [2] = '{137, -333};      // units
    int lo1 [2] = '{1000, 1000};
    int hi0 [2] = '{-1000, -1000};
    always @(posedge latch) begin
        int m; m = dq[13];
        cmp <= !(w > offs[m]);
        if (w > offs[m]) lo1[m] = (w < lo1[m]) ? w : lo1[m];
        else             hi0[m] = (w > hi0[m]) ? w : hi0[m];
    end
    initial begin
        wait (dq[14]);
        for (int m = 0; m < 2; m++)
            if (hi0[m] < offs[m] && offs[m] < lo1[m] && lo1[m] - hi0[m] <= 2) passed++;
            else begin failed++; $display("FAIL: mode %0d bracket %0d..%0d for %0d", m, hi0[m], lo1[m], offs[m]); end
        $display("offset_search: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "offset_search bench failed");
        $finish;
    end
    initial begin #1ms $fatal(1, "time-out"); end
endmodule
