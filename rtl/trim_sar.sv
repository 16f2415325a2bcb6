// trim_sar -- the samplers' trim codes and their successive-approximation trim search (5 bits, MSB
// first): NS samplers on one controller.
//
//            start, count, decide (the sequencer's)        wr, wr_sel, wr_data (the bus, not busy)
//                 |                                                 |
//   [controller: phase 0..5, done]  -- bit = 16 >> phase -->  NS x [ones count, code, fail]
//                                                                   |
//                                                   trim[5 s +: 5] (the code registers: a flop each)
//
//   start  -> every code = 16 (the first trial), phase 0
//   count  -> every sampler: ones += popcount(dec) (8 a cycle)
//   decide -> p < 5: each sampler keeps its trial bit (16 >> p) iff ones < N/2, else clears it,
//             and sets the next trial bit (16 >> (p + 1); none after p = 4); p++
//             p == 5: each sampler's fail; done
//   wr     -> code of sampler wr_sel = wr_data (a bus write; the search has priority)
//
// One store a code: trim[s] is the register the bus reads and overrides (TRIM[s], catrak_regs) and
// the flop that drives the sampler. During the search it holds the trial (the code found so far
// with the trial bit set); in phase 5 and once done, the result. Phase, done and the trial bit are
// the same for every sampler (start, count and decide are common), so they are kept once; each
// sampler keeps only its ones count, its five code bits and its fail.
//
// Run with zero differential input at the sampler. A higher code gives a lower trip point, so more
// ones: the search keeps a trial bit while fewer than half of the N decisions are 1. After the five
// trials the end check: out of range (fail) if the code is 31 (the last trial, 31, then had fewer
// than N/2 ones) or the code is 0 and N/2 or more of N decisions are 1 at code 0 (phase 5 counts at
// the final code; its count is used only when the code is 0). The same algorithm as
// catrak/trimsearch.py's sar().
// The count only has to tell ones >= N/2: it starts at 2^K - N/2 (K = clog2(N/2)) and its top bit
// K, once set, stays set (ones >= N/2), so the adder is K bits wide (5 at N = 64: 0..31 plus the
// top bit, against a 7-bit count of 0..64); at N = 64 the eight decisions go into it by column
// compression (seven full adders and two half adders, not a popcount and then an add). A trial's
// step changes only its two bits of each code (the trial bit, the next one), which the shared
// controller names.
// Sizes: N a multiple of 8, 16 to 128 (the count's low K bits take eight more a cycle without
// overflowing its K + 1 bits); NS up to 32 (wr_sel 5 bits).
`timescale 1ps/1ps
`default_nettype none

module trim_sar #(
    parameter int N  = 64,               // decisions counted a trial (a multiple of 8, 16..128)
    parameter int NS = 32                // samplers (2 a DQ bit)
) (
    input  wire              clk,        // 750 MHz
    input  wire              rst,        // synchronous reset, active high
    input  wire              start,      // begin a search (every sampler)
    input  wire              count,      // this cycle's eight decisions a sampler are counted
    input  wire  [8*NS-1:0]  dec,        // sampler s's eight decisions this cycle at [8 s +: 8]
    input  wire              decide,     // the trial's N decisions are in: step
    input  wire              wr,         // a bus write of one code (not while searching)
    input  wire  [4:0]       wr_sel,     // its sampler
    input  wire  [4:0]       wr_data,
    output logic [5*NS-1:0]  trim,       // sampler s's code at [5 s +: 5] (trial, result or written)
    output logic [NS-1:0]    fail,       // sampler s: offset beyond the trim range (valid when done)
    output logic             done        // search finished
);
    localparam int HALF = N / 2;
    localparam int K    = $clog2(HALF);                  // count bits below the top one
    localparam logic [K:0] PRE = (K + 1)'((1 << K) - HALF);

    logic [2:0] phase;                   // 0..4 trials, 5 end check (shared)
    logic [4:0] bit_now, bit_next;       // the trial bit of this phase and of the next
    logic [K:0] cnt [NS];                // per sampler: PRE + ones, its top bit sticky

    always_comb begin
        bit_now  = (phase < 3'd5) ? (5'd16 >> phase) : 5'd0;
        bit_next = bit_now >> 1;
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            phase <= 3'd5;
            done  <= 1'b0;
        end else if (start) begin
            phase <= 3'd0;
            done  <= 1'b0;
        end else if (decide && !done) begin
            if (phase < 3'd5) phase <= phase + 3'd1;
            else done <= 1'b1;
        end
    end

    // a full adder: {carry, sum}
    function automatic logic [1:0] fa(input logic x, input logic y, input logic z);
        fa = {(x & y) | (z & (x ^ y)), x ^ y ^ z};
    endfunction

    logic step;                          // a trial's decision (phases 0..4) or the end check (5)
    logic trial_step;                    // a trial's decision
    logic [NS-1:0] wsel;                 // the bus write's sampler (one-hot)
    assign step       = decide && !done;
    assign trial_step = step && phase < 3'd5;
    assign wsel       = wr ? (NS'(1) << wr_sel) : '0;

    for (genvar s = 0; s < NS; s++) begin : g_s
        wire [7:0] d = dec[8*s +: 8];
        wire [K:0] sum;                  // cnt's low K bits + the eight decisions
        if (K == 5) begin : g_csa
            // N = 64: the nine bits of weight 1 (eight decisions and the count's bit 0) and the
            // count's higher bits compressed column by column (seven full adders, two half
            // adders), instead of a popcount and then a 5-bit add
            wire [1:0] f1 = fa(d[0], d[1], d[2]);
            wire [1:0] f2 = fa(d[3], d[4], d[5]);
            wire [1:0] f3 = fa(d[6], d[7], cnt[s][0]);
            wire [1:0] f4 = fa(f1[0], f2[0], f3[0]);          // bit 0
            wire [1:0] f5 = fa(f1[1], f2[1], f3[1]);
            wire [1:0] f6 = fa(f5[0], f4[1], cnt[s][1]);      // bit 1
            wire [1:0] f7 = fa(f5[1], f6[1], cnt[s][2]);      // bit 2
            wire       c3 = cnt[s][3] & f7[1];
            assign sum = {cnt[s][4] & c3, cnt[s][4] ^ c3, cnt[s][3] ^ f7[1], f7[0], f6[0], f4[0]};
        end else begin : g_add
            wire [3:0] pop = (({3'd0, d[0]} + {3'd0, d[1]}) + ({3'd0, d[2]} + {3'd0, d[3]}))
                           + (({3'd0, d[4]} + {3'd0, d[5]}) + ({3'd0, d[6]} + {3'd0, d[7]}));
            assign sum = (K + 1)'(cnt[s][K-1:0]) + (K + 1)'(pop);
        end
        wire [4:0] code = trim[5*s +: 5];
        wire       hit = cnt[s][K];      // ones >= N/2 in this trial
        // the count: cleared at start and at each step, else counts
        always_ff @(posedge clk) begin
            if (rst || start || step) cnt[s] <= PRE;
            else if (count && !done)  cnt[s] <= {cnt[s][K] | sum[K], sum[K-1:0]};
        end
        // the code: 16 at reset and start (the first trial); at a trial's step only its two bits
        // change (the trial bit kept iff ones < N/2, the next trial bit set); a bus write
        for (genvar i = 0; i < 5; i++) begin : g_b
            always_ff @(posedge clk) begin
                if (rst || start) trim[5*s + i] <= (i == 4);
                else if (trial_step && (bit_now[i] || bit_next[i])) trim[5*s + i] <= bit_next[i] || !hit;
                else if (!step && wsel[s]) trim[5*s + i] <= wr_data[i];
            end
        end
        always_ff @(posedge clk) begin
            if (rst || start) fail[s] <= 1'b0;
            else if (step && phase == 3'd5) fail[s] <= (code == 5'd31) || (code == 5'd0 && hit);
        end
    end
endmodule

`default_nettype wire
