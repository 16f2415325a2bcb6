// dskw_search -- the sixteen bits' read-deskew codes (DSKW[i], 6 bits a bit, code 0 the shortest
// delay of the bit's strobe, a larger code samples the bit later) and their per-bit search, all
// bits in parallel on one shared trial schedule (train_seq's DESKEW step; shared-design item 3).
//
//   init                      -> every code 32 (a training's entry: the first scan runs at 32)
//   start                     -> trial 0, every code 48; the out-of-range flags cleared
//   count (a checked word)    -> per bit: errf[b] |= err[b]
//   decide                    -> per bit: pass = !errf[b]; the next trial's code; errf cleared
//   combine                   -> the codes = (cR + cL) / 2 rounded down and the out-of-range
//                                flags, one bit a cycle (NB + 1 cycles); `done` pulses after the last
//   active low                -> the combine stops (the step ended: an abort or a time-out)
//   wr (the bus, not busy)    -> code of bit wr_sel = wr_data
//
// The ten trials (phase 0..9, one decide each; train_seq sets the delay line to the first scan's
// last passing code Rc for phases 0..4 and to its first passing code Lc for 5..9), each a binary
// search over the 31 codes on one side of 32 (32 itself taken to pass: the delay line sits in
// the common eye, where every bit passed at 32):
//   0..4   upward, for the largest passing code cR in 32..63: trial t = r | w (w = 16, 8, 4, 2,
//          1; r from 32), the trial bit kept iff the bit passed. After phase 4 the code is cR; its
//          low five bits go to the store cr[b] (cR = 32 + cr); next code 16
//   5..9   downward, for the largest failing code f in 0..31 (r from 0): t = r | w, the trial bit
//          kept iff the bit failed. After phase 9 the code is f; the smallest passing code is
//          cL = f + 1
//   combine  code = (cR + cL) >> 1 = 16 + ((cr + f + 1) >> 1), in 16..47. Out of range (fail[b]):
//          a search that hit the end of its side, cR = 63 (the bit passed at 48, 56, 60, 62 and
//          63) or f = 0 (it passed at 16, 8, 4, 2 and 1: cL = 1). So a bit is in range with cR
//          up to 62 and cL down to 2, 30 codes either side of 32; code 0 is not tried (the
//          searches are each other's mirror; the bus can write it).
// Only the codes the search visits are tried: an end trial at 63 or 0 alone (at 0.5 ps a code
// 15.5 ps from the common eye's edge) can sample in the neighbouring bit's eye, where the
// self-synchronising checker passes again, and say out of range for a bit well inside it.
// The trial codes are the DSKW registers themselves (one store a code, as TRIM and CAL): the
// kept value r of a search is the trial code with the trial bit cleared where it is dropped, so no
// second register holds it. A failed bit still gets its combined code; the others' codes are not
// touched by it. `last` (phase 9) and `turn` (phase 4) tell the sequencer when to combine and
// when to move the delay line to Lc.
// Each bit's result takes monotonic pass flags over 32..63 (at Rc) and 1..32 (at Lc); a bit whose
// flags are not (noise at an edge) ends on one of its crossings, within a code or two of the
// edge where the pass probability falls steeply.
// The combine is one shared datapath stepping over the bits, one a cycle: a 16-to-1 read of cr
// and f into a register stage, then one 5-bit add (cr + f + 1) and the end compares, written to
// that bit's code and flag through the bus write's own port (its bit select and data, which the
// combine takes over while it runs; no bus write is taken while busy). In every bit it took 620
// of this block's 1 585 generic cells (yosys synth); shared, it takes NB + 1 cycles where that
// took one.
// Between flops: the trial's keep-or-drop and the next code (a few gates a bit); the combine's
// read (a 16-to-1), then its add and write (one 5-bit carry chain). Flops: 16 x (6 code, 5 cr,
// 1 errf, 1 fail), the 4-bit phase, the combine's index, stage (4 + 4 + 10) and flags.
`timescale 1ps/1ps
`default_nettype none

module dskw_search #(
    parameter int NB = 16                // DQ bits on the strobe (up to 16: wr_sel 4 bits)
) (
    input  wire              clk,        // 750 MHz
    input  wire              rst,        // synchronous reset, active high
    input  wire              init,       // every code to 32 (a pulse)
    input  wire              start,      // begin the ten trials (a pulse)
    input  wire              count,      // this cycle's checked words count
    input  wire  [NB-1:0]    err,        // per bit: the checked word failed (prbs7_chk16)
    input  wire              decide,     // the trial's window is over (a pulse)
    input  wire              combine,    // after the last trial: the codes from cR and cL (a pulse)
    input  wire              active,     // the deskew step runs (low: the combine stops)
    input  wire              wr,         // a bus write of one code (not busy)
    input  wire  [3:0]       wr_sel,     // its bit
    input  wire  [5:0]       wr_data,
    output logic [6*NB-1:0]  dskw,       // bit b's code at [6 b +: 6] (trial, result or written)
    output logic [NB-1:0]    fail,       // bit b's search hit an end (from combine until the next start)
    output logic             fail_any,   // some bit's did (a flop: no OR of the flags to the sequencer)
    output wire              turn,       // phase 4 runs: its decide ends the upward search
    output wire              last,       // phase 9 runs: its decide ends the trials
    output logic             done        // the combine wrote the last bit (a pulse)
);
    logic [3:0]    ph;                   // the trial running (0..9)
    logic [NB-1:0] errf;                 // per bit: an error in this trial's window
    logic [4:0]    cr   [NB];            // cR - 32 of each bit (after phase 4)
    logic [4:0]    w;                    // the trial bit of this phase
    logic [5:0]    clr, set;             // the next code: (r & ~clr) | set, shared by the bits
    logic          down;                 // the downward search (keep on a fail)

    assign turn = (ph == 4'd4);
    assign last = (ph == 4'd9);

    always_comb begin
        down = (ph >= 4'd5);
        w    = 5'b10000 >> (down ? ph - 4'd5 : ph);
        clr  = (ph == 4'd4) ? 6'b111111 : 6'd0;
        set  = (ph == 4'd4) ? 6'd16 : (ph == 4'd9) ? 6'd0 : {2'b00, w[4:1]};
    end

    // per bit: the kept value of this trial (the trial bit dropped where the bit failed, going
    // upward, or passed, going downward)
    logic [5:0] r  [NB];
    always_comb begin
        for (int b = 0; b < NB; b++)
            r[b] = dskw[6*b +: 6] & ~((errf[b] ^ down) ? {1'b0, w} : 6'd0);
    end

    // the combine: bit ci's cr and f read into a register stage (c1_*), then added and written
    // back through the bus write's port
    localparam int IW = $clog2(NB);
    logic          crun;                 // the combine reads
    logic [IW-1:0] ci;                   // the bit it reads
    logic          c1_v;                 // the stage holds bit c1_i's cr and f
    logic [IW-1:0] c1_i;
    logic [4:0]    c1_cr, c1_f;
    logic [5:0]    sum;
    logic          cfail;
    logic [3:0]    sel;                  // the bit written: the combine's, else the bus's
    logic [5:0]    wv;
    logic          we;
    always_comb begin
        sum   = 6'(c1_cr) + 6'(c1_f) + 6'd1;
        cfail = (c1_cr == 5'd31) || (c1_f == 5'd0);
        sel   = c1_v ? 4'(c1_i) : wr_sel;
        wv    = c1_v ? 6'd16 + 6'(sum[5:1]) : wr_data;
        we    = c1_v || wr;
    end

    always_ff @(posedge clk) begin
        if (rst || start) fail_any <= 1'b0;
        else if (c1_v && cfail) fail_any <= 1'b1;
        if (rst || !active) begin
            crun <= 1'b0;
            ci   <= '0;
            c1_v <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= c1_v && c1_i == IW'(NB - 1);
            c1_v <= crun;
            if (combine) begin
                crun <= 1'b1;
                ci   <= '0;
            end else if (crun) begin
                ci <= ci + 1'b1;
                if (ci == IW'(NB - 1)) crun <= 1'b0;
            end
        end
    end
    // the stage's data: no reset of its own (used only with c1_v, which is reset)
    always_ff @(posedge clk) begin
        c1_i  <= ci;
        c1_cr <= cr[ci];
        c1_f  <= dskw[6*ci +: 5];
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            ph   <= '0;
            errf <= '0;
            fail <= '0;
            for (int b = 0; b < NB; b++) begin
                dskw[6*b +: 6] <= 6'd32;
                cr[b]          <= '0;
            end
        end else if (init) begin
            errf <= '0;
            for (int b = 0; b < NB; b++) dskw[6*b +: 6] <= 6'd32;
        end else if (start) begin
            ph   <= '0;
            errf <= '0;
            fail <= '0;
            for (int b = 0; b < NB; b++) dskw[6*b +: 6] <= 6'd48;
        end else if (decide) begin
            ph   <= (ph == 4'd9) ? 4'd0 : ph + 4'd1;
            errf <= '0;
            for (int b = 0; b < NB; b++) begin
                dskw[6*b +: 6] <= (r[b] & ~clr) | set;
                if (ph == 4'd4) cr[b] <= r[b][4:0];
            end
        end else begin
            if (count) errf <= errf | err;
            for (int b = 0; b < NB; b++) begin
                if (we && sel == 4'(b)) dskw[6*b +: 6] <= wv;
                if (c1_v && sel == 4'(b)) fail[b] <= cfail;
            end
        end
    end
endmodule

`default_nettype wire
