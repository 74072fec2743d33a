// Bench of the offset bench's searcher (run in Verilator): an ideal comparator with a known offset,
// CMP = 1 when the input is below its threshold (as the macro's: the trial level is above the input).
// Three searchers: in the first the threshold moves 44 units with the common mode and in the third 200
// (beyond the +-62 that six second-mode decisions covered: a mismatch sample's move at 85 C), and the
// tested inputs of each common mode must bracket it within 2 units; in the second it moves 300 units,
// beyond the second mode's +-254 around the first's threshold, and the second mode's decisions must all
// be alike (no bracket: the measurement script refuses such a search).
`timescale 1ns / 1ps
module offset_search_tb;
    logic clk = 1'b0;
    always #500 clk = ~clk;
    int passed = 0, failed = 0;
    for (genvar i = 0; i < 3; i++) begin : g_search
        // units, by mode: a 44-unit move (searcher 0), a 300-unit move (1) and a 200-unit move (2)
        int offs [2] = (i == 0) ? '{137, 181} : (i == 1) ? '{-333, -33} : '{-129, 71};
        int lo1 [2] = '{1000, 1000};
        int hi0 [2] = '{-1000, -1000};
        logic cmp = 1'b0;
        logic [14:0] dq;
        offset_search dut (.din({clk, cmp}), .dq(dq));
        wire signed [9:0] w = dq[12:3];
        always @(posedge dq[2]) begin
            int m; m = dq[13];
            cmp <= !(w > offs[m]);
            if (w > offs[m]) lo1[m] = (w < lo1[m]) ? w : lo1[m];
            else             hi0[m] = (w > hi0[m]) ? w : hi0[m];
        end
    end
    function automatic bit bracketed(int hi, int lo, int off);
        return hi < off && off < lo && lo - hi <= 2;
    endfunction
    initial begin
        wait (g_search[0].dq[14] && g_search[1].dq[14] && g_search[2].dq[14]);
        for (int m = 0; m < 2; m++) begin
            if (bracketed(g_search[0].hi0[m], g_search[0].lo1[m], g_search[0].offs[m])) passed++;
            else begin failed++; $display("FAIL: mode %0d bracket %0d..%0d for %0d", m, g_search[0].hi0[m], g_search[0].lo1[m], g_search[0].offs[m]); end
            if (bracketed(g_search[2].hi0[m], g_search[2].lo1[m], g_search[2].offs[m])) passed++;
            else begin failed++; $display("FAIL: 200-unit move, mode %0d bracket %0d..%0d for %0d", m, g_search[2].hi0[m], g_search[2].lo1[m], g_search[2].offs[m]); end
        end
        if (bracketed(g_search[1].hi0[0], g_search[1].lo1[0], g_search[1].offs[0])) passed++;
        else begin failed++; $display("FAIL: far case, mode 0 bracket %0d..%0d", g_search[1].hi0[0], g_search[1].lo1[0]); end
        if (g_search[1].hi0[1] == -1000 || g_search[1].lo1[1] == 1000) passed++;
        else begin failed++; $display("FAIL: far case, mode 1 found a bracket %0d..%0d", g_search[1].hi0[1], g_search[1].lo1[1]); end
        $display("offset_search: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "offset_search bench failed");
        $finish;
    end
    initial begin #1ms $fatal(1, "time-out"); end
endmodule
