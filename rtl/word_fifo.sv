// word_fifo -- a FIFO of W-bit words from a write clock into an unrelated read clock, with
// gray-coded pointers (the classic two-flop pointer synchronisers, one each way).
//
//   write domain (wclk)                          read domain (rclk)
//   we, wdata -> [mem_q: D words of W bits]  ------------------------> rdata (mem_q[rbin])
//   wbin_q -> wgray_q ------------------------> [wq1_q] -> [wq2_q] -> rempty
//   wfull   <- [rq2_q] <- [rq1_q] <------------------------ rgray_q <- rbin_q <- re
//
// Why a FIFO and not a crossing that the SDC alone describes: each DQ bit's word clock comes from
// its own demux and its phase to the logic's clock is not known (it depends on the strobe's path,
// the demuxes' start states and the corner), so no fixed timing of a direct path holds. Only one
// bit of a gray pointer changes a step, so a synchroniser that samples a pointer while it changes
// gets the old or the new value, never another; the SDC bounds the pointers' and the memory's
// crossing paths with set_max_delay (flow/catrak_top.sdc).
//
// Depth D = 2**AW. With equal word rates on both sides (the logic's 750 MHz and the strobe's 1.5
// GHz with a write every second edge), a word becomes visible to the reader three to four read
// cycles after its write, and the writer sees a read about one read cycle late, so about five
// entries are in use as the writer counts them: AW = 3 (8 words) leaves room; 4 words would fill.
// A write while full is dropped (wfull tells); a read while empty does nothing.
//
// Start state (wrst and rrst asynchronous, active high, each released in its own domain): both
// pointers, both synchronisers and every memory word 0, the one-hot write entry 1 (entry 0),
// rempty = 1, wfull = 0 (rdata = 0).
// A word is read only after it was written.
// Flags: wfull in the write domain (compared from registers), rempty in the read domain (a
// register).
`timescale 1ps/1ps
`default_nettype none

module word_fifo #(
    parameter int W  = 24,               // word width
    parameter int AW = 3                 // address bits (depth 2**AW), at least 2
) (
    input  wire          wclk,
    input  wire          wrst,           // asynchronous, active high, released on wclk
    input  wire          we,             // write wdata on this wclk edge (dropped while wfull)
    input  wire  [W-1:0] wdata,
    output wire          wfull,          // from registers: no write is taken while it is 1
    input  wire          rclk,
    input  wire          rrst,           // asynchronous, active high, released on rclk
    input  wire          re,             // take the word at rdata on this rclk edge (if not empty)
    output wire  [W-1:0] rdata,          // the word at the read pointer (oldest unread unless rempty)
    output logic         rempty
);
    localparam int D = 1 << AW;

    logic [W-1:0] mem_q [D];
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
    wire          wr      = we & ~wfull;
    wire [AW:0]   wbin_n  = wbin_q + {{AW{1'b0}}, wr};
    wire [AW:0]   wgray_n = wbin_n ^ (wbin_n >> 1);

    always_ff @(posedge wclk or posedge wrst) begin
        if (wrst) begin
            for (int i = 0; i < D; i++) mem_q[i] <= '0;
        end else begin
            for (int i = 0; i < D; i++) if (wr & woh_q[i]) mem_q[i] <= wdata;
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
    wire          rd      = re & ~rempty;
    wire [AW:0]   rbin_n  = rbin_q + {{AW{1'b0}}, rd};
    wire [AW:0]   rgray_n = rbin_n ^ (rbin_n >> 1);

    always_ff @(posedge rclk or posedge rrst) begin
        if (rrst) begin
            rbin_q  <= '0;
            rgray_q <= '0;
            wq1_q   <= '0;
            wq2_q   <= '0;
            rempty  <= 1'b1;
        end else begin
            rbin_q  <= rbin_n;
            rgray_q <= rgray_n;
            wq1_q   <= wgray_q;
            wq2_q   <= wq1_q;
            rempty  <= (rgray_n == wq2_q);
        end
    end

    assign rdata = mem_q[rbin_q[AW-1:0]];
endmodule

`default_nettype wire
