// sar_ctrl_cosim: sar_ctrl with one input vector and one output vector, for ngspice's d_cosim
// (Verilator through `ngspice vlnggen` reorders separate ports). In a d_cosim instance the first node
// listed is the highest bit of each vector (seen in a run: the outputs came out in this order):
//   inputs  [clk pd cmp]
//   outputs [drdy dout9..dout0 bn9..bn0 bp9..bp0 latch smp_b smp_t]
`timescale 1ns / 1ps
module sar_ctrl_cosim (
    input  logic [2:0]  din,
    output logic [33:0] dq
);
    logic       smp_t, smp_b, latch, drdy;
    logic [9:0] bp, bn, dout;
    sar_ctrl #(.WAKE_CYCLES(8)) u_ctrl (
        .clk(din[2]), .pd(din[1]), .cmp(din[0]),
        .smp_t, .smp_b, .latch, .bp, .bn, .dout, .drdy
    );
    assign dq = {drdy, dout, bn, bp, latch, smp_b, smp_t};
endmodule
