// catrak_cal -- the detectors' offset calibration by closed-loop search, all sixteen DQ bits at
// once, with the delay line at the trained centre (the dissertation "Design of High-Density
// Power-Efficient Transceiver for Next-Generation HBM", Section 4.3.2: with DQ and DQS at the
// optimum sampling point the detector's output gives the sign of its offset, and its 4-bit cal
// code is found by a binary search).
//
//   start              -> phase 0, code 0 (every bit)
//   phase p = 0..3     -> trial: cal_try = code | (8 >> p); wait SETTLE cycles; count votes until
//                         NVOTES qualified decisions; keep the trial bit iff the vote sum < 0
//                         (too few + votes: a higher cal raises the + share, see below)
//   phase 4            -> count at code c (A)
//   phase 5            -> count at n = c + 1 (c < 15) or n = 14 (c == 15) (B)
//   result             -> n if A points towards n (A < 0 for n = c + 1, A > 0 for n = 14) and
//                         |B| < |A| (n is nearer the balance), else c. (The sign keeps a saturated
//                         pair, every vote one way at both codes, from moving on the counts'
//                         difference of a few decisions.)
//   fail               -> the result is an end (0 or 15), A points beyond it (c == 15 and A < 0,
//                         or c == 0 and A > 0) and |B| < 3 |A|: on the straight line through A
//                         and B the balance lies more than half a step outside the range. The
//                         code stays at that end.
//
// Each bit counts on its own: it takes a cycle's votes while its count is below NVOTES, so a
// trial holds NVOTES .. NVOTES + 7 of its qualified decisions (eight pairs a cycle); the phase
// ends when every bit is full. One bit out of range fails alone: the others' searches are not
// touched by it. A bit whose votes never come (no edges) holds the phase until the sequencer's
// time-out.
// Why two end counts: a binary search ends on the code below the balance (the last kept trial),
// which may be the farther of the two codes around it; a cal step is 2.3 / 4.4 / 1.3 ps at tt / ss
// / ff in rx_pcpd's characterisation, so that floor alone could move the lock point by a step.
// The same two counts tell a balance just past an end (less than half a step: the end code is as
// near it as any code inside is to its own) from one beyond the range.
// The search takes the + share to rise with the code over the range. A detector far off its null
// can wrap (its share rises through 0.5 and falls back through it within 0..15: bit 8 at the ss fit
// of the whole run of 3ffe42a, model seed 3, rises between 4 and 5 and falls at 15); the search
// then ends on one of the crossings (on the rising one in that case). At a falling crossing the
// votes rise with the delay code, so the loop runs away from the centre instead of holding it and
// the TRACK step's lock check is not expected to pass (no such case was simulated).
// Polarity: rx_pcpd's cal table falls as the code rises (cal_ps 18.9 .. -16.3 ps at tt, the
// same sense at ss and ff), which lowers the detector's null, so a higher code gives more + votes
// (model.slice.Slice.pd_p_plus). POS_UP = 1 encodes that; 0 would search the other way.
// Sizes: NVOTES up to 1023 (CAL_VOTES register, 10 bits): count 11 bits (NVOTES + 7), vote sum
// 12 bits signed (+-1030). Time per phase: SETTLE + NVOTES / (qualified decisions a cycle, about
// 4 a bit in PRBS7) + 2: about 74 cycles at SETTLE 8 and NVOTES 256, six phases about 450.
`timescale 1ps/1ps
`default_nettype none

module catrak_cal #(
    parameter int NB     = 16,           // DQ bits on the strobe
    parameter bit POS_UP = 1'b1          // a higher cal code gives more + votes (rx_pcpd)
) (
    input  wire             clk,         // 750 MHz
    input  wire             rst,         // synchronous reset, active high
    input  wire             start,       // begin (a pulse; the delay line is at the centre)
    input  wire             en,          // the sequencer's CAL step; low: stop and idle
    input  wire [7:0]       settle,      // cycles waited after each code change
    input  wire [9:0]       nvotes,      // qualified decisions a trial a bit (0 acts as 1)
    input  wire [5*NB-1:0]  vsum,        // per bit: registered signed vote sum of a cycle (pd_vote8)
    input  wire [4*NB-1:0]  nq,          // per bit: registered qualified decisions of the cycle
    output logic [4*NB-1:0] cal_try,     // codes to drive now (while en)
    output logic [4*NB-1:0] cal_out,     // the found codes (valid when done)
    output logic [NB-1:0]   cal_fail,    // per bit: no balance within 0..15 (valid when done)
    output logic            done
);
    typedef enum logic [1:0] {C_IDLE, C_SETTLE, C_COUNT, C_DECIDE} cst_t;

    cst_t               st;
    logic [2:0]         phase;           // 0..3 trials, 4 at c, 5 at c + 1
    logic [7:0]         sc;
    logic [10:0]        cnt  [NB];
    logic signed [11:0] acc  [NB];
    logic signed [11:0] acc_a[NB];       // phase 4's sum, kept for the choice
    logic [11:0]        mag_aq [NB];     // |A|, registered
    logic [13:0]        mag_a3 [NB];     // 3 |A|, registered (the fail rule)
    logic [NB-1:0]      fail_q;          // phase 5's fail, to cal_fail with the results
    logic [3:0]         code [NB];
    logic [NB-1:0]      full;            // bit's count has reached NVOTES
    logic [10:0]        nv;
    logic               all_full;

    assign nv       = (nvotes == 10'd0) ? 11'd1 : {1'b0, nvotes};
    always_comb for (int b = 0; b < NB; b++) full[b] = (cnt[b] >= nv);
    assign all_full = &full;

    logic [11:0] mag_b [NB];             // |B| of each bit (phase 5)
    logic [3:0]  nxt [NB];               // phase 5's code n
    logic [NB-1:0] beyond;               // A points beyond the end the code is at
    logic [NB-1:0] take;                 // phase 5 moves to n
    always_comb begin
        for (int b = 0; b < NB; b++) begin
            mag_b[b] = acc[b] < 0 ? 12'(-acc[b]) : 12'(acc[b]);
            nxt[b]   = (code[b] == 4'd15) ? 4'd14 : code[b] + 4'd1;
            beyond[b] = POS_UP ? ((code[b] == 4'd15 && acc_a[b] < 0) || (code[b] == 4'd0 && acc_a[b] > 0))
                               : ((code[b] == 4'd15 && acc_a[b] > 0) || (code[b] == 4'd0 && acc_a[b] < 0));
            take[b]   = (mag_b[b] < mag_aq[b])
                        && ((code[b] == 4'd15) == (POS_UP ? (acc_a[b] > 0) : (acc_a[b] < 0)))
                        && acc_a[b] != 0;
        end
    end

    always_comb begin
        for (int b = 0; b < NB; b++) begin
            case (phase)
                3'd0, 3'd1, 3'd2, 3'd3: cal_try[4*b +: 4] = code[b] | (4'd8 >> phase);
                3'd5:                   cal_try[4*b +: 4] = nxt[b];
                default:                cal_try[4*b +: 4] = code[b];
            endcase
        end
    end

    // |A| and 3 |A| from the kept sum, a register stage each (phase 5 lasts many cycles)
    always_ff @(posedge clk) begin
        for (int b = 0; b < NB; b++) begin
            if (rst) begin
                mag_aq[b] <= '0;
                mag_a3[b] <= '0;
            end else begin
                mag_aq[b] <= acc_a[b] < 0 ? 12'(-acc_a[b]) : 12'(acc_a[b]);
                mag_a3[b] <= 14'(mag_aq[b]) + {1'b0, mag_aq[b], 1'b0};
            end
        end
    end

    always_ff @(posedge clk) begin
        if (rst || !en) begin
            st    <= C_IDLE;
            phase <= '0;
            sc    <= '0;
            done  <= 1'b0;
            if (rst) begin
                cal_out  <= {NB{4'd8}};
                cal_fail <= '0;
            end
            fail_q <= '0;
            for (int b = 0; b < NB; b++) begin
                cnt[b]   <= '0;
                acc[b]   <= '0;
                acc_a[b] <= '0;
                code[b]  <= '0;
            end
        end else if (start) begin
            fail_q <= '0;
            st    <= C_SETTLE;
            phase <= '0;
            sc    <= settle;
            done  <= 1'b0;
            for (int b = 0; b < NB; b++) begin
                cnt[b]  <= '0;
                acc[b]  <= '0;
                code[b] <= '0;
            end
        end else begin
            case (st)
                C_SETTLE: begin
                    if (sc != 8'd0) sc <= sc - 8'd1;
                    else st <= C_COUNT;
                end
                C_COUNT: begin
                    for (int b = 0; b < NB; b++) begin
                        if (!full[b]) begin
                            acc[b] <= acc[b] + 12'($signed(vsum[5*b +: 5]));
                            cnt[b] <= cnt[b] + 11'(nq[4*b +: 4]);
                        end
                    end
                    if (all_full) st <= C_DECIDE;
                end
                C_DECIDE: begin
                    for (int b = 0; b < NB; b++) begin
                        cnt[b] <= '0;
                        acc[b] <= '0;
                        if (phase < 3'd4) begin
                            if (POS_UP ? (acc[b] < 0) : (acc[b] > 0)) code[b] <= code[b] | (4'd8 >> phase);
                        end else if (phase == 3'd4) begin
                            acc_a[b] <= acc[b];
                        end else begin
                            // phase 5: the nearer of c and n, or an end's fail
                            if (take[b]) code[b] <= nxt[b];
                            fail_q[b] <= beyond[b] && (14'(mag_b[b]) < mag_a3[b]);
                        end
                    end
                    if (phase == 3'd5) begin
                        st <= C_IDLE;
                    end else begin
                        phase <= phase + 3'd1;
                        sc    <= settle;
                        st    <= C_SETTLE;
                    end
                end
                default: ;
            endcase
            // the results, one cycle after the last decision
            if (st == C_IDLE && phase == 3'd5 && !done) begin
                done <= 1'b1;
                for (int b = 0; b < NB; b++) begin
                    cal_out[4*b +: 4] <= code[b];
                    cal_fail[b] <= fail_q[b];
                end
            end
        end
    end
endmodule

`default_nettype wire
