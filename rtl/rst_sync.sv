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
// whole period to settle. N > 1 makes N copies of the second flop, all taking the first one's
// output on the same edge (kept apart through synthesis), so that a reset reaching thousands of
// registers is N small nets, each near its registers, and not one net across the die (whose
// buffering after placement is a long chain of repeaters: 2.0 ns at ss for 2,170 reset pins in a
// flow run). FALL = 1 releases on clk's falling edges, for a domain whose registers
// take clk's falling edge (rx_last2to1), so that the release has a whole period to reach them
// rather than half of one. Start state: both flops set while rst_in is high (rst_out = 1).
`timescale 1ps/1ps
`default_nettype none

module rst_sync #(
    parameter bit FALL = 1'b0,           // 1: the flops take clk's falling edge
    parameter int N    = 1               // copies of the second flop (one reset net each)
) (
    input  wire          clk,
    input  wire          rst_in,         // asynchronous, active high
    output wire  [N-1:0] rst_out         // active high, released synchronously to clk, all on one edge
);
    logic q1_q;
    logic [N-1:0] q2_q;
    // The two branches differ only in the clock edge: a flop's edge cannot be a parameter, and an
    // inverted clock would put a clock inverter in front of every copy in the flow.
    generate
        if (FALL) begin : g_fall
            always_ff @(negedge clk or posedge rst_in) begin
                if (rst_in) q1_q <= 1'b1;
                else        q1_q <= 1'b0;
            end
            for (genvar i = 0; i < N; i++) begin : g_q2
                (* keep *) always_ff @(negedge clk or posedge rst_in) begin
                    if (rst_in) q2_q[i] <= 1'b1;
                    else        q2_q[i] <= q1_q;
                end
            end
        end else begin : g_rise
            always_ff @(posedge clk or posedge rst_in) begin
                if (rst_in) q1_q <= 1'b1;
                else        q1_q <= 1'b0;
            end
            for (genvar i = 0; i < N; i++) begin : g_q2
                (* keep *) always_ff @(posedge clk or posedge rst_in) begin
                    if (rst_in) q2_q[i] <= 1'b1;
                    else        q2_q[i] <= q1_q;
                end
            end
        end
    endgenerate
    assign rst_out = q2_q;
endmodule

`default_nettype wire
