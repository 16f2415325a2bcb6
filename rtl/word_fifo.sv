// word_fifo -- a FIFO of W-bit words from a write clock into an unrelated read clock, with
// gray-coded pointers (the classic two-flop pointer synchronisers, one each way).
//
//   write domain (wclk)                          read domain (rclk)
//   we, wdata -> [mem_q: D words of W bits]  ---> rsel (one-hot of rbin_q, 0 while rempty) --> rdata
//   wbin_q -> wgray_q ------------------------> [wq1_q] -> [wq2_q] -> rempty
//   wfull   <- [rq2_q] <- [rq1_q] <------------------------ rgray_q <- rbin_q <- re
//
// Why a FIFO and not a crossing that the SDC alone describes: the words' clock comes from the
// demuxes and its phase to the logic's clock is not known (it depends on the strobe's path, the
// corner and the drift), so no fixed timing of a direct path holds. Only one bit of a gray pointer
// changes a step, so a synchroniser that samples a pointer while it changes gets the old or the
// new value, never another; the SDC bounds the pointers' and the memory's crossing paths with
// set_max_delay (flow/catrak_top.sdc).
//
// Two uses, set by HOLD_FULL:
//   HOLD_FULL = 1  flow control: a write while full is dropped (wfull tells); a general FIFO.
//   HOLD_FULL = 0  a writer that cannot wait (the demuxes give a word every word cycle): every
//                  write is taken. wfull still tells what the writer sees, but no write waits on
//                  it; the depth must then hold every word from its write to its read.
// Depth D = 2**AW. With equal word rates (a write every read period T, as the strobe's words into
// the logic's 750 MHz clock), a word written at w is in wq1_q at the first read edge after the
// pointer arrives (w + up to 400 ps, the SDC's bound, + up to T), in wq2_q one read edge later;
// rempty (from registers, EMPTY_REG = 0) falls then, so the word is read on the next read edge: at
// most 3 T + 400 ps after its write, and at least 2 T. Its entry is written again D T after w, so
// D = 4 holds every word with T - 400 ps (933 ps at 750 MHz) to spare, and nothing smaller does.
// A writer that waits on wfull (HOLD_FULL = 1) sees a read 1 to 1.5 T later again (two flops on
// the write clock at twice the rate), so at equal rates it needs D = 8 not to drop a word.
// EMPTY_REG = 1 registers rempty (one read cycle more of latency); 0 takes it as the compare of
// the read pointer with the synchronised write pointer, both registers.
// A read while empty does nothing.
//
// The memory's write enable comes in MR groups (we, all copies equal), so that its nets stay
// small: a group's entry enable is we[g] and the one-hot entry, driving W/MR bits; W must be a
// multiple of MR.
// The memory has no reset: it is D W plain flops with an enable (no reset net of D W pins, no
// asynchronous-reset flop with its set pin tied off). An entry is read only after it was
// written, so its start value is never used; what leaves the FIFO is gated instead: rdata is the
// AND-OR of the D entries with a one-hot read select (rsel) that is the read pointer's entry
// while rempty = 0 and all zeros while rempty = 1, so rdata is 0 (a known value, never an unwritten
// entry's) whenever it holds no word, and the word at the read pointer otherwise. rempty already
// says when rdata holds a word (a reader takes rdata only then), so the gate adds no flag and no
// cycle; in gates it is the select itself (D AND gates, not W).
// Start state (wrst and rrst asynchronous, active high, each released in its own domain): both
// pointers and both synchronisers 0, the one-hot write entry 1 (entry 0), rempty = 1, wfull = 0,
// rdata = 0; the memory unknown until written.
// Flags: wfull in the write domain (compared from registers), rempty in the read domain.
`timescale 1ps/1ps
`default_nettype none

module word_fifo #(
    parameter int W  = 24,               // word width
    parameter int AW = 3,                // address bits (depth 2**AW), at least 2
    parameter bit HOLD_FULL = 1'b1,      // 1: a write while full is dropped; 0: no write waits
    parameter bit EMPTY_REG = 1'b1,      // 1: rempty a register; 0: a compare of two registers
    parameter int MR = 1                 // the memory's write-enable groups (W / MR bits each)
) (
    input  wire          wclk,
    input  wire          wrst,           // asynchronous, active high, released on wclk
    input  wire [MR-1:0] we,             // write wdata on this wclk edge (dropped while wfull): one
                                         // copy a memory group (bits [g W/MR +: W/MR]), all equal
                                         // (the pointers take we[0])
    input  wire  [W-1:0] wdata,
    output wire          wfull,          // from registers (with HOLD_FULL no write is taken while 1)
    input  wire          rclk,
    input  wire          rrst,           // asynchronous, active high, released on rclk
    input  wire          re,             // take the word at rdata on this rclk edge (if not empty)
    output logic [W-1:0] rdata,          // the word at the read pointer (oldest unread); 0 while rempty
    output wire          rempty
);
    localparam int D = 1 << AW;

    logic [AW:0]  wbin_q, wgray_q, rq1_q, rq2_q;
    logic [AW:0]  rbin_q, rgray_q, wq1_q, wq2_q;

    // ---------------- write domain ----------------
    // Timing at 1.5 GHz: full is compared from registers (the pointer written and the read
    // pointer synchronised), and the entry to write is a one-hot register (woh_q) beside the
    // binary pointer, so that the memory's enables are an AND of three registers and a buffer
    // tree, not a decoder behind the increment.
    logic [D-1:0] woh_q;                 // one-hot: the entry the next write takes
    wire [AW:0]   rq2_full = {~rq2_q[AW:AW-1], rq2_q[AW-2:0]};
    assign        wfull   = (wgray_q == rq2_full);
    wire [MR-1:0] wr_m    = we & {MR{~wfull | ~HOLD_FULL}};
    wire          wr      = wr_m[0];
    wire [AW:0]   wbin_n  = wbin_q + {{AW{1'b0}}, wr};
    wire [AW:0]   wgray_n = wbin_n ^ (wbin_n >> 1);

    logic [D-1:0] rsel;                  // read domain: the entry at rdata, none while rempty
    for (genvar g = 0; g < MR; g++) begin : g_mem
        logic [W/MR-1:0] mem_q [D];
        always_ff @(posedge wclk) begin
            for (int i = 0; i < D; i++)
                if (wr_m[g] & woh_q[i]) mem_q[i] <= wdata[g*(W/MR) +: W/MR];
        end
        always_comb begin
            rdata[g*(W/MR) +: W/MR] = '0;
            for (int i = 0; i < D; i++)
                rdata[g*(W/MR) +: W/MR] = rdata[g*(W/MR) +: W/MR] | (mem_q[i] & {(W/MR){rsel[i]}});
        end
    end

    always_ff @(posedge wclk or posedge wrst) begin
        if (wrst) begin
            wbin_q  <= '0;
            wgray_q <= '0;
            woh_q   <= {{(D-1){1'b0}}, 1'b1};
            rq1_q   <= '0;
            rq2_q   <= '0;
        end else begin
            wbin_q  <= wbin_n;
            wgray_q <= wgray_n;
            if (wr) woh_q <= {woh_q[D-2:0], woh_q[D-1]};
            rq1_q   <= rgray_q;
            rq2_q   <= rq1_q;
        end
    end

    // ---------------- read domain ----------------
    logic         rempty_q;
    wire          rempty_c = (rgray_q == wq2_q);
    assign        rempty  = EMPTY_REG ? rempty_q : rempty_c;
    wire          rd      = re & ~rempty;
    always_comb
        for (int i = 0; i < D; i++) rsel[i] = ~rempty & (rbin_q[AW-1:0] == AW'(i));
    wire [AW:0]   rbin_n  = rbin_q + {{AW{1'b0}}, rd};
    wire [AW:0]   rgray_n = rbin_n ^ (rbin_n >> 1);

    always_ff @(posedge rclk or posedge rrst) begin
        if (rrst) begin
            rbin_q   <= '0;
            rgray_q  <= '0;
            wq1_q    <= '0;
            wq2_q    <= '0;
            rempty_q <= 1'b1;
        end else begin
            rbin_q   <= rbin_n;
            rgray_q  <= rgray_n;
            wq1_q    <= wgray_q;
            wq2_q    <= wq1_q;
            rempty_q <= (rgray_n == wq2_q);
        end
    end

endmodule

`default_nettype wire
