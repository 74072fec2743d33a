// SAR conversion control
`timescale 1ns / 1ps
module sar_ctrl #(
    parameter int WAKE_CYCLES = 5   // reference settled 3.7 us after release at slow: first trial at 7.5 us (DR-7)
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       cmp,
    output logic       smp_t,
    output logic       smp_b,
    output logic       latch,
    output logic [9:0] bp,
    output logic [9:0] bn,
    output logic [9:0] dout,
    output logic       drdy
);
    localparam logic [3:0] LAST = 4'd11;

    // Synchronise the reset
    // PD sets rst at once, and rst is released on the second rising edge after PD falls.
    logic [1:0] sync;
    always_ff @(posedge clk or posedge pd)
        if (pd) sync <= 2'b11;
        else    sync <= {sync[0], 1'b0};
    wire rst = sync[1];

    // Gate the clock in reset
    // Only the synchroniser sees CLK while PD is held, so a running clock toggles nothing else. The
    // gate's latch takes the enable while CLK is low, so it passes the first edge after the release
    // edge, which is the first edge the flops count in any case.
    logic gclk;
    sar_ctrl_clock_gate u_gate (.clk, .enable(!rst), .gclk);

    logic [3:0] cyc;                 // cycle of the conversion, 0..11
    logic [3:0] wake;                // clocks since release, saturating at WAKE_CYCLES
    logic       latch_en;            // LATCH may rise in the low half of this cycle
    wire        woke = (wake == 4'(WAKE_CYCLES));

    // Refuse a wake count the counter cannot hold (FR-6)
    if (WAKE_CYCLES < 1 || WAKE_CYCLES > 15) begin : g_wake_range
        $error("sar_ctrl: WAKE_CYCLES = %0d does not fit the 4-bit wake counter (1..15)", WAKE_CYCLES);
    end

    // Step the cycle count
    // An illegal count returns to tracking (cycle 11) without a DRDY.
    wire [3:0] cyc_next = (cyc > LAST)           ? LAST :
                          (cyc == LAST && !woke) ? LAST :  // waiting for the reference
                          (cyc == LAST)          ? 4'd0 : cyc + 4'd1;

    // Sequence sampling and trials
    always_ff @(posedge gclk or posedge rst)
        if (rst) begin
            cyc      <= LAST;
            wake     <= 4'd0;
            smp_t    <= 1'b1;
            latch_en <= 1'b0;
            drdy     <= 1'b0;
            bp       <= 10'b10_0000_0000;
        end else begin
            if (!woke) wake <= wake + 4'd1;
            cyc      <= cyc_next;
            smp_t    <= (cyc_next == LAST);
            latch_en <= (cyc_next >= 4'd1 && cyc_next <= 4'd10);
            drdy     <= (cyc == 4'd10);

            // Take bit 10 - cyc and set the next trial
            // CMP = 1 means the P top plate is above the N top plate, so the trial code was too
            // large and its bit is cleared.
            if (cyc >= 4'd1 && cyc <= 4'd10) begin
                for (int k = 0; k < 10; k++)
                    if (k == 10 - int'(cyc)) bp[k] <= ~cmp;
                    else if (k == 9 - int'(cyc)) bp[k] <= 1'b1;
            end
            if (cyc == LAST && cyc_next == 4'd0) bp <= 10'b10_0000_0000;
        end

    // Load DOUT at the end of a conversion
    // DOUT is cleared in reset, so it is never unknown. It reads 0 through PD and until the first
    // DRDY after the release.
    always_ff @(posedge gclk or posedge rst)
        if (rst)               dout <= 10'd0;
        else if (cyc == 4'd10) dout <= {bp[9:1], ~cmp};

    // Move SMP_B on the falling edge
    always_ff @(negedge gclk or posedge rst)
        if (rst) smp_b <= 1'b1;
        else     smp_b <= (cyc == LAST);

    // Drive the DAC and the latch
    // LATCH takes the ungated CLK: latch_en is 0 in reset, and the gate's delay adds to the
    // margin of latch_en against CLK's rise at the gate (FR-11).
    assign bn    = ~bp;
    assign latch = latch_en & ~clk;  // enable is steady through the low half
endmodule

// Clock gate
// Synthesis places the kit's integrated gate (a latch open while CLK is low, then an AND), and the
// simulators run the same two parts as RTL. Both Yosys runs define SYNTHESIS. The platform's
// OPENROAD_CLKGATE is not used, because it maps to a plain wire unless a define is set for the
// whole flow, and its file would have to join every simulator's build.
module sar_ctrl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
`ifdef SYNTHESIS
    sg13g2_lgcp_1 u_cell (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
    logic enable_held;
    always_latch
        if (!clk) enable_held = enable;
    assign gclk = clk & enable_held;
`endif
endmodule
