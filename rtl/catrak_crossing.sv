// catrak_crossing -- the sixteen DQ bits' last 2:1 on the strobe's word clock and the crossing of
// their words into the logic's 750 MHz clock through one FIFO.
//
//   rck (1.5 GHz, the strobe's word clock: an even rx_dmx4's clkout) ---+--------------+
//   rst --> rst_sync (rck falling, 16 copies) --> lrst: the last 2:1; (rck rising, 1) --> wrst: the FIFO
//   for each bit b (NB of them), on rck:                                               |
//     rx_e[4b +: 4], rx_o[4b +: 4] --> rx_last2to1 (data) --> word_b[15:0] --+         |
//     rx_u[4b +: 4], 4'b0          --> rx_last2to1 (up)   --> up_b[k] = its word[2k]   |
//   t_q[b] (a copy of bit b's clk750) --> we_q[b] (on rck rising): its FIFO columns' write enable
//   {up_15, word_15, ..., up_0, word_0} (24 NB bits) --> word_fifo (4 words, ELASTIC) --> rx_up, rx_word
//   clk (750 MHz) --> rst_sync --> rst_clk; recentre --> the FIFO's read point; its rerr --> rx_err;
//   rx_valid = the FIFO holds a word at its read point (not empty)
//
// One clock for the sixteen bits. Every bit's two rx_dmx4 are clocked by the one strobe (DQS_I and
// its inverse from the strobe's distribution, through the bit's read deskew and its dqs_dist, which
// also drive the bit's samplers) and their
// dividers are held and released by rx_rstsync on one ckib falling edge (cells/rx_rstsync.sp), so
// every bit's clkout is the strobe divided by four from the same edge: the same frequency and the
// same phase, apart from the strobe's distribution skew to each bit and each divider's own delay.
// Each bit's rx_last2to1 leaves reset on the same rstl and toggles its clk750 on its clkout's
// falling edges, so the sixteen clk750 are one too. The sixteen last 2:1 therefore run on one
// clock port (rck) and write one FIFO with one pointer pair. Each demux's word changes 14 to 34 ps
// after its own clkout rises (cells/rx_dmx4.sp) and rx_last2to1 takes it on rck's falling edge,
// 333 ps later, so a skew between a bit's clkout and rck of up to about 100 ps either way is
// covered (flow/catrak_top.sdc's input delay, 20 % of rck's period, states it).
// The strobe path's share of that skew: each bit's clocks come from its own dqs_dist behind its own
// read deskew (cells/rx_dskw.sp, whose code moves the bit's samplers and both its rx_dmx4), so the
// sixteen clkouts stand apart by the bits' strobe arrivals (the distribution's spread, at code 32)
// plus each bit's deskew delay at its code against code 32. Its bound, the largest any codes could
// give (the latest bit at code 63, the earliest at code 0), is the arrival spread plus the deskew's
// range; the cells' own figures (cells/rx_dqs_spine.sp, topology c: cki spread; cells/rx_dskw.sp:
// range 63 - 0, oi rising), tt / ss / ff / ss with doubled wires:
//   the distribution's arrival spread                     0.56 /  0.74 /  0.42 /  1.26 ps
//   the read deskew's range, code 0 to 63                24.82 / 35.74 / 18.70 / 48.45 ps
//   bound (sum)                                          25.38 / 36.48 / 19.12 / 49.71 ps
// The model bench prints both from its own characterisation (model/deskew.py clock_skew:
// crossing_clk_skew_bound_ps, the bound, judged against 100 ps at every corner by the row
// crossing_clk_skew; crossing_clk_skew_ps, the skew at the codes its deskew training finds). At tt
// (CATRAK_JOBS=2 signoff sim signoff/catrak.toml model --corner tt -j 2): arrival spread 0.34 ps,
// range 24.83 ps, bound 25.17 ps; 3.01 ps at the trained codes (bits 15 and 4, codes 36 and 28).
// The rest of the 100 ps (at least 50 ps, ss with doubled wires) is left to each
// rx_dmx4's own clkout delay and to the clkouts moving against each other with supply and
// temperature, which nothing characterises.
// The FIFO: word_fifo with ELASTIC = 1 (its header), four words, a write every word cycle and a read
// every clk cycle from a read point that a re-centre sets: once by itself when the strobe runs
// after reset (the synchronised write pointer on its second lap), and again on recentre (a clk
// pulse from catrak_logic's rx_recentre, which the sequencer gives at each training's entry and
// before VERIFY, and a RECENTRE register write while not busy). A re-centre completes three clk edges after the edge that takes the pulse (within 8
// cycles); the one cycle between has rx_valid = 0, and the words on either side of it may skip or
// repeat a word. It raises no rx_err: the words read on the edge that takes the pulse and on the
// next are not checked, so a read point that was losing words stops flagging from there on.
// rx_err (a clk pulse, the cycle after the edge that read it, for each word lost: written over
// before its read, or read before it was written) goes to catrak_logic's rx_err (a sticky error
// bit). rx_valid is 0 from reset until the first re-centre and for the one cycle of each, 1
// otherwise: a word is read every cycle, and one lost shows on rx_err, not on rx_valid.
// The drift the crossing carries, from the design's figures (the write clock rck's phase against clk
// after a re-centre, each way), at the largest corner, ss (tt, ff in brackets):
//   the tracking loop's whole delay-line range, code 0 to 127 (the datasheet, Per-block
//   characterisation, rx_dline: range_ps; the tracking loop can move the code from any trained
//   code to either end, and the scan before the last re-centre sweeps it whole)
//                                                        326.6 ps  (207.9, 138.3)
//   the strobe path's delay with the supply, 0.7 V +-5 % (70 mV), the characterisation's
//   dqs_ps_per_mv of its fits of record, -1.059 (-0.647, -0.381) ps/mV (Characterisation: the
//   lane's timing from segment decks, Fits of record)      74.1 ps  (45.3, 26.7)
//   the strobe path's delay with temperature, 0..100 C: dqs_ps_per_c is not in the fits of record;
//   a partial run at tt gave +0.365 ps/C (the same note, Not done); ss and ff scaled from it by
//   their dqs_ps_per_mv against tt's (x 1.64, x 0.59), an estimate
//                                                         59.7 ps  (36.5, 21.5)
//   the sixteen bits' clkout skew to rck that this block allows (below: about 100 ps), counted
//   whole though a fixed skew moves no phase after a re-centre, for the bits' clkouts moving
//   against each other with supply and temperature, which nothing characterises
//                                                        100.0 ps  (100.0, 100.0)
//   sum                                                  560.4 ps  (389.7, 286.5)
// Stated: 800 ps each way, 240 ps (43 %) above ss's sum, for what the sum leaves out (clk's own
// distribution against the strobe's over supply and temperature, the channel's flight time, the
// estimated temperature coefficients). The FIFO carries 933 ps forward (rck's edges earlier) and
// 1333 ps backward from any start phase with the SDC's path bounds taken whole (word_fifo's
// header); a drift beyond that loses words, and each lost word raises rx_err. Checked in
// zero-delay simulation only (the cocotb benches: word_fifo alone, tb_xfifo.py, +-800 ps from eight
// start phases with no word lost and no rerr, the first loss beyond it with rerr on each wrong
// read, re-centres; this block, tb_cross.py, -800 and +800 ps at two phases, a loss with rx_err
// beyond, and a recentre); no timing of the routed netlist checks the read point.
// The detector's up bits (rx_u, four a 1.5 GHz cycle, each aligned
// with the odd sampler's bit of its pair) are packed by a second rx_last2to1 with the odd input
// tied to 0, so up pair k lands at its word[2k]; the tied-off bits and the unused clk750 copies
// are removed by synthesis.
// The first word the FIFO takes after reset is the one that rx_last2to1's first falling edge after
// its reset presents ({half, 8'h00}: clk750 resets to 0 and rises with it); the start's re-centre
// sets the read point past the first four words, so that word is not read.
// Write timing: rx_last2to1's word and clk750 change on rck's falling edge F; we_q takes clk750's
// copy t_q on the rising edge after it (F + 333 ps), and the FIFO writes on the next rising edge (F + 1000 ps),
// where we_q = 1. The word stands from F to F + 1333 ps, so it has 1000 ps to reach the memory
// (the SDC's two-period multicycle from the words to the memory) and 333 ps of hold, and the write
// enables and the memory's enables, launched on rising edges, have a whole period. (A write on the
// rising edge right after F left the words and the enable half a period; a write on falling edges
// put a clock inverter at each of the memory's registers: the kit has no falling-edge register
// with a reset.)
// Resets: rst (asynchronous, active high) asserts every reset at once; each leaves reset on its own
// clock edge (rst_sync): the last 2:1 on a falling edge of rck, the FIFO's write side on a rising
// one, the read side on clk. The two rck resets may leave a period apart (each synchronises rst on
// its own); the FIFO writes only where we_q is 1, a period after a clk750 that rose in the last
// 2:1's running state, when that word has stood for 1000 ps, so either order only moves which
// word is the first one written. rst_clk is catrak_logic's synchronous reset.
// The FIFO's memory has no reset (word_fifo's header): an entry is read only after it was written
// (the start's re-centre waits for four words), and what leaves the FIFO while it holds no word is
// 0 (its read select is then none), so rx_word and rx_up are known from the first clk edge in reset
// on, whether rck runs or not, and rx_valid says when they hold a word. The write side's reset reaches 16 we_q and the write
// pointer (about 30 pins, one rst_sync copy); the memory's 1,536 registers take no reset.
// Registers before the memory: the last 2:1's word (rx_last2to1, the block the lane's co-simulation
// and the framing bench also run) and the write enable's t_q and we_q (two a bit), which give the
// memory a write a whole period after the word settles, with an enable launched on a rising edge;
// a write on the falling edge where the 2:1 loads its word (the memory as the 2:1's word register)
// would remove the 384 word registers but put the 2:1 a second time here, apart from rx_last2to1.
`timescale 1ps/1ps
`default_nettype none

module catrak_crossing #(
    parameter int NB         = 16        // DQ bits on the strobe
) (
    input  wire              rst,        // asynchronous, active high
    input  wire              rck,        // the strobe's 1.5 GHz word clock (an even rx_dmx4's clkout)
    input  wire  [4*NB-1:0]  rx_e,       // bit b's even rx_dmx4 q0..q3 at [4b +: 4] (q0 oldest)
    input  wire  [4*NB-1:0]  rx_o,       // bit b's odd rx_dmx4 q0..q3
    input  wire  [4*NB-1:0]  rx_u,       // bit b's detector up, four a cycle, aligned as rx_o
    input  wire              clk,        // the logic's 750 MHz clock
    output wire              rst_clk,    // reset released on clk
    output wire  [16*NB-1:0] rx_word,    // bit b's word at [16b +: 16]
    output wire  [8*NB-1:0]  rx_up,      // bit b's up at [8b +: 8]
    output wire              rx_valid,   // the words hold new data this cycle
    input  wire              recentre,   // clk: a one-cycle pulse, set the FIFO's read point again
    output wire              rx_err      // clk: a one-cycle pulse for each word lost in the FIFO
);
    wire [NB-1:0]    lrst;               // bit b's last 2:1 (falling edges)
    wire             wrst;               // the FIFO's write side: the sixteen we_q and the pointer
    wire             empty;
    wire [NB-1:0]    c750;
    logic [NB-1:0]   t_q, we_q;
    wire [24*NB-1:0] wdata, rdata;
    assign rx_valid = ~empty;

    rst_sync u_rst_clk (.clk(clk), .rst_in(rst), .rst_out(rst_clk));
    // the last 2:1 take rck's falling edges, the FIFO's write side its rising ones: a reset for
    // each, one copy of the release a bit for its last 2:1 (about 40 registers), one for the
    // FIFO's write side (the sixteen we_q and the write pointer; the memory has no reset)
    rst_sync #(.FALL(1'b1), .N(NB))  u_rst_l (.clk(rck), .rst_in(rst), .rst_out(lrst));
    rst_sync                         u_rst_w (.clk(rck), .rst_in(rst), .rst_out(wrst));

    genvar b;
    generate
        for (b = 0; b < NB; b++) begin : g_bit
            wire [15:0] word, upw;
            rx_last2to1 u_data (
                .clk(rck), .rst(lrst[b]), .e(rx_e[4*b +: 4]), .o(rx_o[4*b +: 4]),
                .word(word), .clk750(c750[b]));
            rx_last2to1 u_up (
                .clk(rck), .rst(lrst[b]), .e(rx_u[4*b +: 4]), .o(4'b0000),
                .word(upw), .clk750());
            assign wdata[24*b +: 16] = word;
            for (genvar k = 0; k < 8; k++) begin : g_up
                assign wdata[24*b + 16 + k] = upw[2*k];
            end
            assign rx_word[16*b +: 16] = rdata[24*b +: 16];
            assign rx_up[8*b +: 8]     = rdata[24*b + 16 +: 8];
            // bit b's write enable: a copy of its clk750 (t_q: toggled on the same falling edges
            // from the same reset, so equal to it, but with no load other than we_q), taken on the
            // rising edge after it rises
            always_ff @(negedge rck or posedge lrst[b]) begin
                if (lrst[b]) t_q[b] <= 1'b0;
                else         t_q[b] <= ~t_q[b];
            end
            always_ff @(posedge rck or posedge wrst) begin
                if (wrst) we_q[b] <= 1'b0;
                else         we_q[b] <= t_q[b];
            end
        end
    endgenerate

    // the sixteen clk750 (so the sixteen t_q and we_q) are equal by construction (one clock, one
    // reset released on one edge): bit b's we_q is the write enable of its own FIFO columns (24
    // bits of each of the four entries), bit 0's that of the write pointer
    // (ELASTIC: a write every we, a read every clk cycle from a re-centred read point; no full
    // flag, so wfull is left open: it is 0)
    word_fifo #(.W(24*NB), .AW(2), .ELASTIC(1'b1), .MR(NB)) u_fifo (
        .wclk(rck), .wrst(wrst), .we(we_q), .wdata(wdata), .wfull(),
        .rclk(clk), .rrst(rst_clk), .re(1'b1), .recentre(recentre), .rdata(rdata),
        .rempty(empty), .rerr(rx_err));
endmodule

`default_nettype wire
