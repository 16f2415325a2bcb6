// rx_last2to1_cosim -- rx_last2to1 with one input vector and one output vector, for ngspice's
// d_cosim (Icarus through ivlng.vpi) and the cocotb benches.
//
//   in[0]     = clk    (the even rx_dmx4's clkout, 1.5 GHz; words taken on its falling edge)
//   in[1]     = rst    (asynchronous, active high)
//   in[5:2]   = e[3:0] (even rx_dmx4 q0..q3: in[2] = q0, the oldest)
//   in[9:6]   = o[3:0] (odd rx_dmx4 q0..q3: in[6] = q0)
//   out[15:0] = word[15:0] (out[0] the oldest bit; out[2k] even, out[2k+1] odd)
//   out[16]   = clk750 (rises when the word changes)
`timescale 1ps/1ps
`default_nettype none

module rx_last2to1_cosim (
    input  wire  [9:0]  in,              // {o[3:0], e[3:0], rst, clk}
    output wire  [16:0] out              // {clk750, word[15:0]}
);
    rx_last2to1 u_mux (
        .clk(in[0]), .rst(in[1]), .e(in[5:2]), .o(in[9:6]),
        .word(out[15:0]), .clk750(out[16]));
endmodule

`default_nettype wire
