// rst_sync -- a reset for one clock domain: asserted at once (asynchronously) with rst_in, released
// on the second active edge of clk after rst_in falls, so that every register of the domain leaves
// reset on the same edge whatever the phase of rst_in to clk.
//
//   rst_in --+------------+
//            | async set  | async set
//   1'b0 -> [q1_q] -----> [q2_q] ---> rst_out (active high)
//   clk  ----^------------^            (rising edges; falling edges with FALL = 1)
//
// Two flops: the first may go metastable when rst_in falls close to an edge; the second gives it a
// whole period to settle. FALL = 1 releases on clk's falling edges, for a domain whose registers
// take clk's falling edge (rx_last2to1), so that the release has a whole period to reach them
// rather than half of one. Start state: both flops set while rst_in is high (rst_out = 1).
`timescale 1ps/1ps
`default_nettype none

module rst_sync #(
    parameter bit FALL = 1'b0            // 1: the flops take clk's falling edge
) (
    input  wire  clk,
    input  wire  rst_in,                 // asynchronous, active high
    output wire  rst_out                 // active high, released synchronously to clk
);
    logic q1_q, q2_q;
    generate
        if (FALL) begin : g_fall
            always_ff @(negedge clk or posedge rst_in) begin
                if (rst_in) begin
                    q1_q <= 1'b1;
                    q2_q <= 1'b1;
                end else begin
                    q1_q <= 1'b0;
                    q2_q <= q1_q;
                end
            end
        end else begin : g_rise
            always_ff @(posedge clk or posedge rst_in) begin
                if (rst_in) begin
                    q1_q <= 1'b1;
                    q2_q <= 1'b1;
                end else begin
                    q1_q <= 1'b0;
                    q2_q <= q1_q;
                end
            end
        end
    endgenerate
    assign rst_out = q2_q;
endmodule

`default_nettype wire
