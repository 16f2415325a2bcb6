// rst_sync -- a reset for one clock domain: asserted at once (asynchronously) with rst_in, released
// on the second rising edge of clk after rst_in falls, so that every register of the domain leaves
// reset on the same edge whatever the phase of rst_in to clk.
//
//   rst_in --+------------+
//            | async set  | async set
//   1'b0 -> [q1_q] -----> [q2_q] ---> rst_out (active high)
//   clk  ----^------------^
//
// Two flops: the first may go metastable when rst_in falls close to an edge; the second gives it a
// whole period to settle. Start state: both flops set while rst_in is high (rst_out = 1).
`timescale 1ps/1ps
`default_nettype none

module rst_sync (
    input  wire  clk,
    input  wire  rst_in,                 // asynchronous, active high
    output wire  rst_out                 // active high, released synchronously to clk
);
    logic q1_q, q2_q;
    always_ff @(posedge clk or posedge rst_in) begin
        if (rst_in) begin
            q1_q <= 1'b1;
            q2_q <= 1'b1;
        end else begin
            q1_q <= 1'b0;
            q2_q <= q1_q;
        end
    end
    assign rst_out = q2_q;
endmodule

`default_nettype wire
