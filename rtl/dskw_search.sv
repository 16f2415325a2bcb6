// dskw_search -- the sixteen bits' read-deskew codes (DSKW[i], 6 bits a bit, code 0 the shortest
// delay of the bit's strobe, a larger code samples the bit later) and their per-bit search, all
// bits in parallel on one shared trial schedule (train_seq's DESKEW step; shared-design item 3).
//
//   init                      -> every code 32 (a training's entry: the first scan runs at 32)
//   start                     -> the first trial, every code 36; the out-of-range flags cleared
//   count (a checked word)    -> per bit: errf[b] |= err[b]
//   decide                    -> per bit: pass = !errf[b]; the next trial's code; errf cleared
//   combine                   -> the codes = (cR + cL) / 2 rounded down and the out-of-range
//                                flags, one bit a cycle (NB + 1 cycles); `done` pulses after the last
//   active low                -> the combine stops (the step ended: an abort or a time-out)
//   wr (the bus, not busy)    -> code of bit wr_sel = wr_data
//
// The trials (train_seq sets the delay line to the first scan's last passing code Rc for the
// upward search and to its first passing code Lc for the downward one; `turn` and `last` mark the
// last trial of each), each side a search over the 31 codes beyond 32 (32 itself taken to pass:
// the delay line sits in the common eye, where every bit passed at 32):
//   upward, for the largest passing code cR in 32..63:
//     coarse  every bit not yet stopped tries the shared code C = 36, 40, ..., 60, all at once;
//             a bit that fails at C stops with r = C - 4 (its last pass), one that passes at 60
//             stops with r = 60; the coarse trials end when every bit has stopped (or after 60)
//     fine    two trials of a binary search below the next coarse code: t = r | 2, then r | 1,
//             the trial bit kept iff the bit passed; the code is then cR (cr[b] = cR - 32)
//   downward, for the largest failing code f in 0..31 (the smallest passing code is cL = f + 1):
//     coarse  C = 28, 24, ..., 4: a bit that fails at C stops with f = C, one that passes at 4
//             with f = 0
//     fine    t = f | 2, then f | 1, the trial bit kept iff the bit failed
//   combine  code = (cR + cL) >> 1 = 16 + ((cr + f + 1) >> 1), in 16..47. Out of range (fail[b]):
//          a search that hit the end of its side, cR = 63 (the bit passed at 60, 62 and 63) or
//          f = 0 (it passed at 4, 2 and 1: cL = 1). So a bit is in range with cR up to 62 and cL
//          down to 2, 30 codes either way from 32; code 0 is not tried (the two sides are each
//          other's mirror; the bus can write it).
// Why coarse steps of 4 codes before the binary trials: the PRBS checkers are self-synchronising,
// so a bit passes again in its neighbour's eye, one UI on, past its eye's closed part; where that
// part is narrower than the search's range, a plain binary search's first trial (16 codes out)
// can land in the next eye and run to the end. At the reference ff fit of the project (the
// delay-line steps 1.04 ps, the model's deskew 0.5 ps a code) bit 0's closed part at Rc spans
// codes 36..48 only, and a binary search from 48 up failed 14 of the 16 bits as out of range.
// Steps of 4 codes (2 ps at 0.5 ps a code, 1.8 ps at rx_dskw's 0.45 ps a code at ff) cannot jump
// a closed part of that width; the last 4 codes are searched by halves.
// The trial codes are the DSKW registers themselves (one store a code, as TRIM and CAL): a coarse
// trial writes the shared code C (or the bit's stop value), a fine one the trial code with the
// trial bit cleared where it is dropped, so no second register holds r. A failed bit still gets
// its combined code; the others' codes are not touched by it.
// Each bit's result takes monotonic pass flags over the codes from 32 to its first fail on
// each side; a bit whose flags are not (noise at an edge) ends on one of its crossings, within a
// code or two of the edge where the pass probability falls steeply.
// The combine is one shared datapath stepping over the bits, one a cycle: a 16-to-1 read of cr
// and f into a register stage, then one 5-bit add (cr + f + 1) and the end compares, written to
// that bit's code and flag through the bus write's own port (its bit select and data, which the
// combine takes over while it runs; no bus write is taken while busy). In every bit it took 620
// of this block's 1 585 generic cells (yosys synth); shared, it takes NB + 1 cycles where that
// took one.
// Between flops: the trial's keep-or-drop and the next code (a few gates a bit, the shared C
// and its neighbours one 4-bit add each, the every-bit-stopped AND); the combine's read (a
// 16-to-1), then its add and write (one 5-bit carry chain). Flops: 16 x (6 code, 5 cr, 1 errf,
// 1 stop, 1 fail), the phase and coarse count, the combine's index, stage (4 + 4 + 10) and
// flags.
`timescale 1ps/1ps
`default_nettype none

module dskw_search #(
    parameter int NB = 16                // DQ bits on the strobe (up to 16: wr_sel 4 bits)
) (
    input  wire              clk,        // 750 MHz
    input  wire              rst,        // synchronous reset, active high
    input  wire              init,       // every code to 32 (a pulse)
    input  wire              start,      // begin the trials (a pulse)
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
    output wire              turn,       // the last upward trial runs: its decide ends the upward search
    output wire              last,       // the last downward trial runs: its decide ends the trials
    output logic             done        // the combine wrote the last bit (a pulse)
);
    // phase: 0 upward coarse, 1 and 2 upward fine (trial bit 2, 1), 3 downward coarse, 4 and 5
    // downward fine; kc the coarse trial (1..7: C = 32 + 4 kc upward, 32 - 4 kc downward)
    logic [2:0]    ph;
    logic [2:0]    kc;
    logic [NB-1:0] errf;                 // per bit: an error in this trial's window
    logic [NB-1:0] stop;                 // per bit: stopped in this side's coarse trials
    logic [4:0]    cr   [NB];            // cR - 32 of each bit (after the upward fine trials)
    logic          down, coarse;
    logic [5:0]    cc, cn, cs_up;        // C, the next C, C - 4 (upward)
    logic [1:0]    w;                    // a fine trial's bit
    logic          cend;                 // this coarse trial is the side's last (by its count)

    assign turn = (ph == 3'd2);
    assign last = (ph == 3'd5);

    always_comb begin
        down   = (ph >= 3'd3);
        coarse = (ph == 3'd0) || (ph == 3'd3);
        cc     = down ? 6'd32 - {1'b0, kc, 2'b00} : 6'd32 + {1'b0, kc, 2'b00};
        cn     = down ? cc - 6'd4 : cc + 6'd4;
        cs_up  = cc - 6'd4;
        w      = (ph == 3'd1 || ph == 3'd4) ? 2'd2 : 2'd1;
        cend   = (kc == 3'd7);
    end

    // per bit: the next code at this decide
    logic [5:0]    nx   [NB];
    logic [NB-1:0] stop_n;               // stopped after this decide (coarse)
    logic          all_stop;             // every bit stopped: the coarse trials end
    always_comb begin
        for (int b = 0; b < NB; b++) begin
            logic [5:0] c, r;
            c = dskw[6*b +: 6];
            stop_n[b] = stop[b] || errf[b] || cend;
            // coarse: the stop value of a bit that stops now, C for one that goes on
            if (stop[b])       r = c;
            else if (errf[b])  r = down ? cc : cs_up;
            else if (cend)     r = down ? 6'd0 : cc;
            else               r = cn;
            // fine: the trial bit dropped where the bit failed (upward) or passed (downward)
            if (!coarse) r = c & ~((errf[b] ^ down) ? {4'd0, w} : 6'd0);
            nx[b] = r;
        end
        all_stop = &stop_n;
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
            kc   <= 3'd1;
            errf <= '0;
            stop <= '0;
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
            kc   <= 3'd1;
            errf <= '0;
            stop <= '0;
            fail <= '0;
            for (int b = 0; b < NB; b++) dskw[6*b +: 6] <= 6'd36;
        end else if (decide) begin
            errf <= '0;
            if (coarse) begin
                stop <= stop_n;
                kc   <= kc + 3'd1;
                if (all_stop) begin               // on to the fine trials: t = r | 2
                    ph <= ph + 3'd1;
                    for (int b = 0; b < NB; b++) dskw[6*b +: 6] <= nx[b] | 6'd2;
                end else begin
                    for (int b = 0; b < NB; b++) dskw[6*b +: 6] <= nx[b];
                end
            end else if (ph == 3'd2) begin        // the upward search's end: cR; downward from 28
                ph   <= 3'd3;
                kc   <= 3'd1;
                stop <= '0;
                for (int b = 0; b < NB; b++) begin
                    cr[b]          <= nx[b][4:0];
                    dskw[6*b +: 6] <= 6'd28;
                end
            end else begin                        // fine: t = r | 1, or the search's result
                ph <= (ph == 3'd5) ? 3'd0 : ph + 3'd1;
                for (int b = 0; b < NB; b++)
                    dskw[6*b +: 6] <= (ph == 3'd5) ? nx[b] : nx[b] | 6'd1;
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
