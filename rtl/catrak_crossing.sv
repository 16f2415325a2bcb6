// catrak_crossing -- the sixteen DQ bits' last 2:1 on the strobe's word clock and the crossing of
// their words into the logic's 750 MHz clock through one FIFO.
//
//   rck (1.5 GHz, the strobe's word clock: an even rx_dmx4's clkout) ---+--------------+
//   rst --> rst_sync (on rck's falling edges, 33 copies) --> wrst: the last 2:1 and the FIFO's write side
//   for each bit b (NB of them), on rck:                                               |
//     rx_e[4b +: 4], rx_o[4b +: 4] --> rx_last2to1 (data) --> word_b[15:0] --+         |
//     rx_u[4b +: 4], 4'b0          --> rx_last2to1 (up)   --> up_b[k] = its word[2k]   |
//   bit 0's data clk750 (a register) = we                                    |         |
//   {up_15, word_15, ..., up_0, word_0} (24 NB bits) --> word_fifo (4 words) --> rx_up, rx_word
//   clk (750 MHz) --> rst_sync --> rst_clk; re = not empty; rx_valid = re
//
// One clock for the sixteen bits. Every bit's two rx_dmx4 are clocked by the one strobe (DQS_I and
// its inverse from the strobe's distribution, which drives the sixteen bits' samplers) and their
// dividers are held and released by rx_rstsync on one ckib falling edge (cells/rx_rstsync.sp), so
// every bit's clkout is the strobe divided by four from the same edge: the same frequency and the
// same phase, apart from the strobe's distribution skew to each bit and each divider's own delay.
// Each bit's rx_last2to1 leaves reset on the same rstl and toggles its clk750 on its clkout's
// falling edges, so the sixteen clk750 are one too. The sixteen last 2:1 therefore run on one
// clock port (rck) and write one FIFO with one pointer pair. Each demux's word changes 14 to 34 ps
// after its own clkout rises (cells/rx_dmx4.sp) and rx_last2to1 takes it on rck's falling edge,
// 333 ps later, so a skew between a bit's clkout and rck of up to about 100 ps either way is
// covered (flow/catrak_top.sdc's input delay, 20 % of rck's period, states it).
// Depth: 4 words, the fewest that hold every word from its write to its read with the writer never
// waiting (word_fifo's header: written once a 750 MHz word cycle, read at most 3 read periods and
// 400 ps later); no write is dropped (HOLD_FULL = 0), so a word lost would be a broken rate and the
// PRBS checkers would see it. The detector's up bits (rx_u, four a 1.5 GHz cycle, each aligned
// with the odd sampler's bit of its pair) are packed by a second rx_last2to1 with the odd input
// tied to 0, so up pair k lands at its word[2k]; the tied-off bits and the unused clk750 copies
// are removed by synthesis.
// The first word the FIFO takes after reset is the one that rx_last2to1's first falling edge after
// its reset presents ({half, 8'h00}: clk750 resets to 0 and rises with it). A cycle where the FIFO
// is empty gives rx_valid = 0; once the first word is there, one is read every cycle.
// Write timing: rx_last2to1's word and clk750 change on rck's falling edge; the FIFO writes on the
// next falling edge, where clk750 = 1 (the word has then stood for a whole rck period, and holds
// for another), so the words, the write enable and the memory's enables have a whole rck period,
// not the half that a rising-edge write would leave them.
// Resets: rst (asynchronous, active high) asserts both resets at once; each leaves reset on its own
// clock (rst_sync): the rck side (the last 2:1 and the FIFO's write side, all on rck's falling
// edges) on a falling edge of rck, the read side on clk. rst_clk is catrak_logic's synchronous
// reset. The FIFO's memory words are reset only so that no register starts unknown: a word is
// read only after it was written, and at the first falling edge after the release clk750 is 0, so
// no entry is written there and a word whose reset leaves late still holds 0; the first write is
// on the second edge. So the memory's reset release has two rck periods (a multicycle path in
// flow/catrak_top.sdc), the other registers one.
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
    output wire              rx_valid    // the words hold new data this cycle
);
    wire [2*NB:0]    wrst;              // [b]: bit b's last 2:1; [NB + b]: its FIFO columns; [2 NB]: pointers
    wire             empty, full;
    wire [NB-1:0]    c750;
    wire [24*NB-1:0] wdata, rdata;
    wire             re = ~empty;
    assign rx_valid = re;

    rst_sync u_rst_clk (.clk(clk), .rst_in(rst), .rst_out(rst_clk));
    // every register on rck takes its falling edge (the last 2:1 and the FIFO's write side), so
    // their reset is released on a falling edge too; one copy of the release a bit for its last
    // 2:1 and one for its FIFO columns (about 40 and 100 registers), one for the write pointer
    rst_sync #(.FALL(1'b1), .N(2*NB + 1)) u_rst (.clk(rck), .rst_in(rst), .rst_out(wrst));

    genvar b;
    generate
        for (b = 0; b < NB; b++) begin : g_bit
            wire [15:0] word, upw;
            rx_last2to1 u_data (
                .clk(rck), .rst(wrst[b]), .e(rx_e[4*b +: 4]), .o(rx_o[4*b +: 4]),
                .word(word), .clk750(c750[b]));
            rx_last2to1 u_up (
                .clk(rck), .rst(wrst[b]), .e(rx_u[4*b +: 4]), .o(4'b0000),
                .word(upw), .clk750());
            assign wdata[24*b +: 16] = word;
            for (genvar k = 0; k < 8; k++) begin : g_up
                assign wdata[24*b + 16 + k] = upw[2*k];
            end
            assign rx_word[16*b +: 16] = rdata[24*b +: 16];
            assign rx_up[8*b +: 8]     = rdata[24*b + 16 +: 8];
        end
    endgenerate

    // the sixteen clk750 are equal by construction (one clock, one reset): bit 0's is the write
    // enable, the others are left to synthesis
    word_fifo #(.W(24*NB), .AW(2), .HOLD_FULL(1'b0), .EMPTY_REG(1'b0), .WFALL(1'b1), .MR(NB)) u_fifo (
        .wclk(rck), .wrst(wrst[2*NB]), .wrst_m(wrst[2*NB-1:NB]), .we(c750[0]), .wdata(wdata), .wfull(full),
        .rclk(clk), .rrst(rst_clk), .re(re), .rdata(rdata), .rempty(empty));
endmodule

`default_nettype wire
