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
//
// Datapath:
//   per bit   rem   (11 bits signed) loaded with NVOTES - 1 in the settle cycles before each
//                   trial's count and counted down by the cycle's qualified decisions: full when
//                   negative (its sign bit; no compare). NVOTES is taken as each count begins (a
//                   CAL_VOTES write during the step counts from the next trial on).
//             acc   (12 bits signed) the trial's vote sum, cleared in the settle cycles; the
//                   trials read only its sign; after phase 5 it holds B.
//             acc_a (12 bits signed) follows acc up to phase 4's end, then holds A.
//             These three have no reset of their own: they load in the idle and settle states.
//             code  (4 bits) the search's code; after the end rules the found code, which is
//                   cal_out (the CAL register takes it on cal_load, when done).
//   shared    the end rules, evaluated once after phase 5 by one datapath stepping over the
//             bits, one a cycle: a 16-to-1 read of A, B and c, then two register stages
//             (|A|, |B| and A's sign; |B| < |A| and 3 |A|), then |B| < 3 |A|, the choice and the
//             fail rule, written back to that bit's code; the fail flags gather in a shift
//             register and reach cal_fail with done, all at once.
//   Between flops at most one carry chain of 14 bits (3 |A|, its compare), 12 in the counts.
// The end rules take NB + 2 cycles after phase 5's count (the bits one a cycle, then the two
// stages), where a parallel evaluation in every bit took 2: done rises 16 cycles later. While
// they run, cal_try gives each bit's code (the found one once written).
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
// Sizes: NVOTES up to 1023 (CAL_VOTES register, 10 bits): rem 11 bits signed (NVOTES - 1 down to
// -15: a cycle's count is 4 bits), vote sums 12 bits signed (+-1030 with 8 decisions a cycle),
// |A| and |B| 12 bits, 3 |A| 14 bits (as wide as the sums allow, so that no sum wraps before the
// rules do). Time per phase: SETTLE + NVOTES / (qualified decisions a cycle, about 4 a bit in
// PRBS7) + 2: about 74 cycles at SETTLE 8 and NVOTES 256, six phases and the end rules about 470.
// Size (yosys synth, NB = 16): about 4 400 generic cells (8 300 with the end rules in every bit),
// 750 flops (40 a bit, the shared stages and control about 110); the per-bit count and sum adders
// and the 16-to-1 read are most of it. scripts/logic_estimate.sh's steps on this module alone:
// about 5 300 mapped cells, worst setup path about 600 ps at ss (the read into |A| or |B|).
`timescale 1ps/1ps
`default_nettype none

module catrak_cal #(
    parameter int NB     = 16,           // DQ bits on the strobe (2 or more)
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
    typedef enum logic [2:0] {C_IDLE, C_SETTLE, C_COUNT, C_DECIDE, C_END} cst_t;
    localparam int IW = $clog2(NB);      // the end rules' bit index

    cst_t               st;
    logic [2:0]         phase;           // 0..3 trials, 4 at c, 5 at n, 6 the end rules
    logic [7:0]         sc;
    logic signed [10:0] rem  [NB];       // decisions still to count, less one: full when < 0
    logic signed [11:0] acc  [NB];       // the trial's vote sum (after phase 5: B)
    logic signed [11:0] acc_a[NB];       // phase 4's sum A, kept for the end rules
    logic [3:0]         code [NB];       // the search's code; the found code once done
    logic [NB-1:0]      full;
    logic [9:0]         nv1;             // NVOTES - 1 (0 acts as 1)

    assign nv1 = (nvotes == 10'd0) ? 10'd0 : nvotes - 10'd1;
    for (genvar b = 0; b < NB; b++) begin : g_bit
        assign full[b]           = rem[b][10];
        assign cal_out[4*b +: 4] = code[b];
    end

    always_comb begin
        for (int b = 0; b < NB; b++) begin
            case (phase)
                3'd0, 3'd1, 3'd2, 3'd3: cal_try[4*b +: 4] = code[b] | (4'd8 >> phase);
                3'd5:                   cal_try[4*b +: 4] = (code[b] == 4'd15) ? 4'd14 : code[b] + 4'd1;
                default:                cal_try[4*b +: 4] = code[b];
            endcase
        end
    end

    // ---- the end rules: one datapath stepping over the bits, two register stages ----
    // e: the bit being read; stage 1: |A|, |B| and A's sign of bit i1; stage 2: |B| < |A| and
    // 3 |A|, then the choice and the fail rule, written back to code[i2].
    logic            e_run;
    logic [IW-1:0]   e_idx;
    logic            v1, v2;
    logic [IW-1:0]   i1, i2;
    logic [3:0]      c1, c2;
    logic            an1, ap1, an2, ap2; // A < 0, A > 0
    logic [11:0]     ma1, mb1, mb2;      // |A|, |B|
    logic [13:0]     ma3;                // 3 |A|
    logic            lt2;                // |B| < |A|
    logic [NB-2:0]   fail_sr;            // the fail flags of the bits before i2, the last on top
    logic [NB-1:0]   fail_all;           // with bit i2's: after bit NB - 1, bit b's flag at b

    logic signed [11:0] ea, eb;
    assign ea = acc_a[e_idx];
    assign eb = acc[e_idx];

    logic       towards, beyond, take, fail_b;
    logic [3:0] n2;
    always_comb begin
        n2      = (c2 == 4'd15) ? 4'd14 : c2 + 4'd1;
        towards = (c2 == 4'd15) ? (POS_UP ? ap2 : an2) : (POS_UP ? an2 : ap2);
        beyond  = POS_UP ? ((c2 == 4'd15 && an2) || (c2 == 4'd0 && ap2))
                         : ((c2 == 4'd15 && ap2) || (c2 == 4'd0 && an2));
        take    = towards && lt2;
        fail_b  = beyond && (14'(mb2) < ma3);
        fail_all = {fail_b, fail_sr};
    end

    always_ff @(posedge clk) begin
        if (rst || !en || start) begin
            e_run <= 1'b0;
            e_idx <= '0;
            v1    <= 1'b0;
            v2    <= 1'b0;
        end else begin
            if (st == C_COUNT && phase == 3'd5 && &full) begin
                e_run <= 1'b1;
                e_idx <= '0;
            end else if (e_run) begin
                e_idx <= e_idx + 1'b1;
                if (e_idx == IW'(NB - 1)) e_run <= 1'b0;
            end
            v1 <= e_run;
            v2 <= v1;
        end
    end

    // the stages' data: no reset of their own (each is loaded every cycle from reset flops)
    always_ff @(posedge clk) begin
        i1  <= e_idx;
        c1  <= code[e_idx];
        an1 <= ea < 0;
        ap1 <= ea > 0;
        ma1 <= ea < 0 ? 12'(-ea) : 12'(ea);
        mb1 <= eb < 0 ? 12'(-eb) : 12'(eb);
        i2  <= i1;
        c2  <= c1;
        an2 <= an1;
        ap2 <= ap1;
        mb2 <= mb1;
        lt2 <= mb1 < ma1;
        ma3 <= 14'(ma1) + {1'b0, ma1, 1'b0};
    end

    always_ff @(posedge clk) begin
        if (rst) fail_sr <= '0;
        else if (v2) fail_sr <= fail_all[NB-1:1];
    end

    // the counts and sums: loaded (NVOTES - 1, 0) in every state but COUNT and END, so that each
    // trial starts from them after its settle cycles (at least one); A follows the sum until
    // phase 4's ends and is held from phase 5 on. No reset of their own: the state's reset loads
    // them.
    always_ff @(posedge clk) begin
        for (int b = 0; b < NB; b++) begin
            if (st == C_COUNT) begin
                if (!full[b]) begin
                    acc[b] <= acc[b] + 12'($signed(vsum[5*b +: 5]));
                    rem[b] <= rem[b] - 11'(nq[4*b +: 4]);
                end
            end else if (st != C_END) begin
                rem[b] <= 11'(nv1);
                acc[b] <= '0;
            end
            if (phase <= 3'd4) acc_a[b] <= acc[b];
        end
    end

    always_ff @(posedge clk) begin
        if (rst || !en) begin
            st    <= C_IDLE;
            phase <= '0;
            sc    <= '0;
            done  <= 1'b0;
            if (rst) begin
                cal_fail <= '0;
                for (int b = 0; b < NB; b++) code[b] <= 4'd8;
            end
        end else if (start) begin
            st    <= C_SETTLE;
            phase <= '0;
            sc    <= settle;
            done  <= 1'b0;
            for (int b = 0; b < NB; b++) code[b] <= '0;
        end else begin
            case (st)
                C_SETTLE: begin
                    if (sc != 8'd0) sc <= sc - 8'd1;
                    else st <= C_COUNT;
                end
                C_COUNT: begin
                    if (&full) begin
                        if (phase == 3'd5) begin
                            // the end rules read B from acc; the found codes drive the detectors
                            phase <= 3'd6;
                            st    <= C_END;
                        end else begin
                            st <= C_DECIDE;
                        end
                    end
                end
                C_DECIDE: begin
                    for (int b = 0; b < NB; b++)
                        if (phase != 3'd4 && (POS_UP ? (acc[b] < 0) : (acc[b] > 0)))
                            code[b] <= code[b] | (4'd8 >> phase);
                    phase <= phase + 3'd1;
                    sc    <= settle;
                    st    <= C_SETTLE;
                end
                C_END: begin
                    if (v2) begin
                        if (take) code[i2] <= n2;
                        if (i2 == IW'(NB - 1)) begin
                            // the results: every code written, the flags at once
                            st       <= C_IDLE;
                            done     <= 1'b1;
                            cal_fail <= fail_all;
                        end
                    end
                end
                default: ;
            endcase
        end
    end
endmodule

`default_nettype wire
