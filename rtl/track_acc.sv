// track_acc -- the tracking accumulator of the delay-line code.
//
//   each cycle with vote_valid:  a = acc + vote_sum
//                                a >= +t: step_up, acc = 0;  a <= -t: step_dn, acc = 0;  else acc = a
//   en low: acc = 0, no step
//
// vote_sum is the sum of the votes (+1/-1) of every qualified decision of the sixteen detectors in
// one cycle (up to 128). The code register (in catrak_regs) takes step_up as code + 1 and step_dn as
// code - 1, clamped at 0 and 127. t is the threshold register thr (0 acts as 1). The same
// arithmetic as the tracking twin of the model (model.tracking.Accumulator).
//
// Timing: the comparisons are not done after the sum. Beside acc the block keeps am = acc - t and
// ap = acc + t - 1, so a >= t is am + vote_sum >= 0 and a <= -t is ap + vote_sum < 0: three
// adds side by side, whose sign bits choose the next values (one adder and a multiplexer between flops, where
// a sum and then a compare were two carry chains). am and ap take t when they are loaded: when
// tracking is off and at every step, so a new THR counts from the next step on (or from tracking
// switched on).
// Sizes: |acc| < t <= 4095 plus one cycle's 128, 14 bits signed; am and ap within +-(2 t + 128),
// 15 bits signed.
`timescale 1ps/1ps
`default_nettype none

module track_acc (
    input  wire              clk,        // 750 MHz
    input  wire              rst,        // synchronous reset, active high
    input  wire              en,         // tracking on
    input  wire              vote_valid, // vote_sum holds a cycle's votes
    input  wire signed [8:0] vote_sum,   // -128..+128
    input  wire [11:0]       thr,        // threshold THR (1..4095)
    output logic             step_up,    // raise the delay code this cycle
    output logic             step_dn,    // lower the delay code this cycle
    output logic signed [13:0] acc       // the accumulator (for status)
);
    logic signed [14:0] am, ap;          // acc - t, acc + t - 1 (t when last loaded)
    logic signed [14:0] t, a_m, a_p;
    logic signed [13:0] a;
    logic               up, dn;

    always_comb begin
        t   = (thr == 12'd0) ? 15'sd1 : $signed({3'b000, thr});
        a   = acc + 14'(vote_sum);
        a_m = am + 15'(vote_sum);        // a - t
        a_p = ap + 15'(vote_sum);        // a + t - 1
        up  = !a_m[14];                  // a - t >= 0
        dn  = a_p[14];                   // a + t - 1 < 0
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            acc     <= '0;
            am      <= -t;               // thr is held while reset is (catrak_regs resets it)
            ap      <= t - 15'sd1;
            step_up <= 1'b0;
            step_dn <= 1'b0;
        end else begin
            step_up <= 1'b0;
            step_dn <= 1'b0;
            if (!en) begin
                acc <= '0;
                am  <= -t;
                ap  <= t - 15'sd1;
            end else if (vote_valid) begin
                if (up || dn) begin
                    acc     <= '0;
                    am      <= -t;
                    ap      <= t - 15'sd1;
                    step_up <= up;
                    step_dn <= dn && !up;
                end else begin
                    acc <= a;
                    am  <= a_m;
                    ap  <= a_p;
                end
            end
        end
    end
endmodule

`default_nettype wire
