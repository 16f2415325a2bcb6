// word_fifo -- a FIFO of W-bit words from a write clock into an unrelated read clock, with a
// gray-coded write pointer synchronised into the read domain (two flops). Two kinds, set by ELASTIC.
//
// ELASTIC = 0, a general FIFO (flow control on both sides):
//   write domain (wclk)                          read domain (rclk)
//   we, wdata -> [mem_q: D words of W bits]  ---> rsel (one-hot of rbin_q, 0 while rempty) --> rdata
//   wbin_q -> wgray_q ------------------------> [wq1_q] -> [wq2_q] -> rempty
//   wfull   <- [rq2_q] <- [rq1_q] <------------------------ rgray_q <- rbin_q <- re
//   A write while full is dropped (wfull tells), a read while empty does nothing. EMPTY_REG = 1
//   registers rempty (one read cycle more of latency); 0 takes it as the compare of the read pointer
//   with the synchronised write pointer, both registers. A writer that waits on wfull sees a read 1
//   to 1.5 T later again (two flops on the write clock at twice the rate), so at equal word rates it
//   needs D = 8 not to drop a word. recentre is not used; rerr is 0.
//
// ELASTIC = 1, the crossing's FIFO (a phase-compensation FIFO, as a DDR or HBM PHY's read FIFO):
//   we, wdata -> [mem_q] + [tagmem_q: the lap bit wbin_q[AW] of each entry's write]
//   wbin_q -> wgray_q --> [wq1_q] -> [wq2_q] --(gray to binary, at a re-centre)--> rbin_q
//   rbin_q (+1 every rclk cycle) -> rsel_q (one-hot, 0 while not rvalid) -> rdata, the entry's tag
//   tag != rbin_q[AW] while valid --> [err_q] = rerr
//   The writer and the reader run at one word rate (a write every read period T: the strobe's words
//   into the logic's 750 MHz clock; the two clocks have one source but an unknown and drifting
//   phase), and neither waits: every we writes, and the reader takes a word every cycle. Nothing
//   compares the pointers each cycle: the read pointer is set once, at a re-centre, from the
//   synchronised write pointer, and then counts on its own, so a word is read a fixed time after its
//   write, whatever that is set to, and a drift of the write clock's phase moves that time by as
//   much. (A flow-controlled reader, re on not empty, reads each word as soon as its pointer
//   arrives, 2 T to 3 T + 400 ps after the write by the start phase, so a forward drift of the
//   rest to 4 T, as little as T - 400 ps, overwrites words unseen; a backward one adds an empty
//   cycle, a T of latency that a reader of every cycle never gives back.)
//   Why the pointer is taken only at a re-centre: the two rates are equal by construction, so a
//   read point once set needs no update; a reader gated by the synchronised pointer every cycle
//   (the flow-controlled one) has its read point set by the start phase and moved one way only,
//   a T later at each empty cycle, and nothing sets it back.
//   Re-centre: on recentre (an rclk pulse; acted on only once running) and once by itself after
//   reset, when the synchronised write pointer has reached its second lap (4 words written, so every
//   entry has been written once: the memory has no reset). The request is registered (req_q) and on
//   the next edge E rbin_q takes the synchronised pointer; rvalid is 0 for the cycle after E and 1
//   from the next on, so the reader takes words again from the third edge after the pulse's. A
//   re-centre raises no rerr: the check is off for the words read on the edge that takes the
//   pulse and on the load's (the old read point's, which a re-centre may drop or repeat) and while
//   rvalid is 0, and the new read point's words are there.
//   Where the read point lands: at E the synchronised pointer counts the writes before E - 2 T
//   (wq1_q took it then). If the last of them came phi before E - 2 T (0 < phi <= T), the word read
//   at each capture edge R (the edge that takes rdata into the reader's register) from then on was
//   written a = R - w = 2 T + phi before it: 2 T < a <= 3 T in a zero-delay simulation. With the
//   pointer's path into wq1_q up to 400 ps (the SDC's set_max_delay, which keeps a pointer's bits
//   within one sampling edge of each other) the sample can miss a write by that much more, so
//   2 T < a <= 3 T + 400 ps. A word is readable at R while it has reached the reader's register
//   (a >= the memory's read path, bounded at one read period T by the SDC's set_max_delay from the
//   memory into rclk) and is not yet written over (its entry is written again at a = D T = 4 T; the
//   SDC's set_min_delay 0 keeps the old word at the register's input through its hold). So from any
//   start phase the read point carries a drift of the write clock's phase of
//     forward  (write edges earlier, a grows):   4 T - (3 T + 400 ps) = T - 400 ps = 933 ps
//     backward (write edges later, a shrinks):   2 T - T             = T            = 1333 ps
//   at T = 1333 ps, with the SDC's bounds taken whole. In a zero-delay simulation (no path delay)
//   the same read point carries T = 1333 ps forward and 2 T = 2667 ps backward from the worst start
//   phase. The drift the crossing must carry, from the design's figures, is in catrak_crossing's
//   header (800 ps each way). D = 4 is the fewest entries that hold it: the readable window is
//   D T - T wide (the read path takes up to T), the read point spans T + 400 ps of it, so the two
//   ways together carry (D - 2) T - 400 ps: 2267 ps at D = 4 (933 + 1333), 933 ps at D = 3, less
//   than the 1600 ps asked. The read point is set in whole T steps (the pointer's value); the step
//   taken (the word after the synchronised pointer) gives the split above.
//   Detection: every entry stores beside its word the write pointer's lap bit wbin_q[AW] of that
//   write. The reader expects its own pointer's lap bit rbin_q[AW]: the right word's tag equals it;
//   a word from the lap before (the entry not yet written: a read of a word not yet there) or the lap
//   after (the entry written over before its read) has the other tag. The tag leaves the memory
//   through the same AND-OR as the words and is taken on the same rclk edge into err_q, so a lost
//   word is flagged on the cycle after the capture edge that read it (one rerr cycle per lost word;
//   a read point beyond the window reads wrong words every cycle until a re-centre). Two laps off
//   (8 words) would match again, but a drift reaches one lap off first. The tag is one bit's path:
//   a word bit whose path is slower than the tag's may fail a little before the tag does.
//   wfull is 0 (no write waits, so no full flag: a compare of the pointers there would be high at
//   most writes at equal rates and would tell nothing); re is not used (the reader takes every word).
//
// Why a FIFO and not a crossing that the SDC alone describes: the words' clock comes from the
// demuxes and its phase to the logic's clock is not known (it depends on the strobe's path, the
// corner and the drift), so no fixed timing of a direct path holds. Only one bit of a gray pointer
// changes a step, so a synchroniser that samples a pointer while it changes gets the old or the
// new value, never another; the SDC bounds the pointers' and the memory's crossing paths with
// set_max_delay (flow/catrak_top.sdc; the tag memory's name, tagmem_q, is one of the memory's).
//
// The memory's write enable comes in MR groups (we, all copies equal), so that its nets stay
// small: a group's entry enable is we[g] and the one-hot entry, driving W/MR bits; W must be a
// multiple of MR. The tag (ELASTIC = 1) takes we[0].
// The memory has no reset: it is D W plain flops with an enable (no reset net of D W pins, no
// asynchronous-reset flop with its set pin tied off). An entry is read only after it was
// written, so its start value is never used; what leaves the FIFO is gated instead: rdata is the
// AND-OR of the D entries with a one-hot read select (rsel) that is the read pointer's entry
// while a word is there (rempty = 0) and all zeros otherwise, so rdata is 0 (a known value, never
// an unwritten entry's) whenever it holds no word. In gates the gate is the select itself (D AND
// gates, not W).
// Start state (wrst and rrst asynchronous, active high, each released in its own domain): both
// pointers and the synchronisers 0, the one-hot write entry 1 (entry 0), rempty = 1, wfull = 0,
// rerr = 0, rdata = 0; the memory unknown until written.
`timescale 1ps/1ps
`default_nettype none

module word_fifo #(
    parameter int W  = 24,               // word width
    parameter int AW = 3,                // address bits (depth 2**AW), at least 2
    parameter bit ELASTIC = 1'b0,        // 1: equal rates, no waiting, re-centred read point
    parameter bit EMPTY_REG = 1'b1,      // (ELASTIC = 0) 1: rempty a register; 0: a compare
    parameter int MR = 1                 // the memory's write-enable groups (W / MR bits each)
) (
    input  wire          wclk,
    input  wire          wrst,           // asynchronous, active high, released on wclk
    input  wire [MR-1:0] we,             // write wdata on this wclk edge (ELASTIC = 0: dropped while
                                         // wfull): one copy a memory group (bits [g W/MR +: W/MR]),
                                         // all equal (the pointers take we[0])
    input  wire  [W-1:0] wdata,
    output wire          wfull,          // from registers (ELASTIC = 0); 0 with ELASTIC = 1
    input  wire          rclk,
    input  wire          rrst,           // asynchronous, active high, released on rclk
    input  wire          re,             // (ELASTIC = 0) take the word at rdata on this rclk edge
    input  wire          recentre,       // (ELASTIC = 1) an rclk pulse: set the read point again
    output logic [W-1:0] rdata,          // the word at the read pointer; 0 while rempty
    output wire          rempty,         // no word at rdata this cycle
    output wire          rerr            // (ELASTIC = 1) rclk: the word read on the last edge was
                                         // not the one expected (written over or not yet written)
);
    localparam int D = 1 << AW;

    logic [AW:0]  wbin_q, wgray_q;
    logic [AW:0]  wq1_q, wq2_q;

    // ---------------- write domain ----------------
    // Timing at 1.5 GHz: the entry to write is a one-hot register (woh_q) beside the binary
    // pointer, so that the memory's enables are an AND of registers and a buffer tree, not a
    // decoder behind the increment; full (ELASTIC = 0) is compared from registers.
    logic [D-1:0] woh_q;                 // one-hot: the entry the next write takes
    wire          full_c;
    wire [MR-1:0] wr_m    = we & {MR{~full_c}};
    wire          wr      = wr_m[0];
    wire [AW:0]   wbin_n  = wbin_q + {{AW{1'b0}}, wr};
    wire [AW:0]   wgray_n = wbin_n ^ (wbin_n >> 1);
    assign        wfull   = full_c;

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
        end else begin
            wbin_q  <= wbin_n;
            wgray_q <= wgray_n;
            if (wr) woh_q <= {woh_q[D-2:0], woh_q[D-1]};
        end
    end

    // the write pointer's synchroniser (both kinds)
    always_ff @(posedge rclk or posedge rrst) begin
        if (rrst) begin
            wq1_q <= '0;
            wq2_q <= '0;
        end else begin
            wq1_q <= wgray_q;
            wq2_q <= wq1_q;
        end
    end

    if (ELASTIC) begin : g_elastic
        // ---------------- write domain: the tag ----------------
        logic tagmem_q [D];                  // the lap bit of each entry's last write (no reset)
        always_ff @(posedge wclk) begin
            for (int i = 0; i < D; i++)
                if (wr & woh_q[i]) tagmem_q[i] <= wbin_q[AW];
        end
        assign full_c = 1'b0;

        // ---------------- read domain ----------------
        logic [AW:0]  rbin_q;                // the pointer of the word at rdata
        logic [D-1:0] rsel_q;                // its one-hot entry while rvalid, else 0
        logic         run_q, req_q, val_q, err_q;
        logic         rtag;
        wire  [AW:0]  ws;                    // the synchronised write pointer, binary
        for (genvar i = 0; i <= AW; i++) begin : g_g2b
            assign ws[i] = ^wq2_q[AW:i];
        end
        // the start: the synchronised pointer on its second lap (wq2_q's top bit is the binary's)
        wire          start_c = ~run_q & ~req_q & wq2_q[AW];
        wire  [AW:0]  rbin_n  = req_q ? ws : rbin_q + 1'b1;
        wire          val_n   = run_q & ~req_q;
        always_comb begin
            rtag = 1'b0;
            for (int i = 0; i < D; i++) rtag = rtag | (tagmem_q[i] & rsel_q[i]);
        end
        always_ff @(posedge rclk or posedge rrst) begin
            if (rrst) begin
                rbin_q <= '0;
                rsel_q <= '0;
                run_q  <= 1'b0;
                req_q  <= 1'b0;
                val_q  <= 1'b0;
                err_q  <= 1'b0;
            end else begin
                req_q  <= start_c | (recentre & run_q);
                if (req_q) run_q <= 1'b1;
                rbin_q <= rbin_n;
                val_q  <= val_n;
                for (int i = 0; i < D; i++)
                    rsel_q[i] <= val_n & (rbin_n[AW-1:0] == AW'(i));
                // (not on the edge that takes a re-centre pulse, nor the load's: those words are
                // the re-centre's, which may be dropped or repeated)
                err_q  <= val_q & ~req_q & ~recentre & (rtag ^ rbin_q[AW]);
            end
        end
        assign rsel   = rsel_q;
        assign rempty = ~val_q;
        assign rerr   = err_q;
    end else begin : g_general
        // ---------------- write domain: full ----------------
        logic [AW:0] rq1_q, rq2_q;
        logic [AW:0] rbin_q, rgray_q;
        wire  [AW:0] rq2_full = {~rq2_q[AW:AW-1], rq2_q[AW-2:0]};
        assign       full_c   = (wgray_q == rq2_full);
        always_ff @(posedge wclk or posedge wrst) begin
            if (wrst) begin
                rq1_q <= '0;
                rq2_q <= '0;
            end else begin
                rq1_q <= rgray_q;
                rq2_q <= rq1_q;
            end
        end

        // ---------------- read domain ----------------
        logic        rempty_q;
        wire         rempty_c = (rgray_q == wq2_q);
        assign       rempty  = EMPTY_REG ? rempty_q : rempty_c;
        wire         rd      = re & ~rempty;
        always_comb
            for (int i = 0; i < D; i++) rsel[i] = ~rempty & (rbin_q[AW-1:0] == AW'(i));
        wire [AW:0]  rbin_n  = rbin_q + {{AW{1'b0}}, rd};
        wire [AW:0]  rgray_n = rbin_n ^ (rbin_n >> 1);

        always_ff @(posedge rclk or posedge rrst) begin
            if (rrst) begin
                rbin_q   <= '0;
                rgray_q  <= '0;
                rempty_q <= 1'b1;
            end else begin
                rbin_q   <= rbin_n;
                rgray_q  <= rgray_n;
                rempty_q <= (rgray_n == wq2_q);
            end
        end
        assign rerr = 1'b0;
    end

endmodule

`default_nettype wire
