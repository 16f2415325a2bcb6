// catrak_crossing -- the sixteen DQ bits' last 2:1 on their own strobe-domain clocks and the
// crossing of their words into the logic's 750 MHz clock.
//
//   for each bit b (NB of them):
//     rck[b] (1.5 GHz, the even rx_dmx4's clkout) --+-------------------+------------------+
//     rst --> rst_sync ------------------ wrst ------+                   |                  |
//     rx_e[4b +: 4], rx_o[4b +: 4] --> rx_last2to1 (data) --> word[15:0]  --> word_fifo --> rx_word[16b +: 16]
//     rx_u[4b +: 4], 4'b0          --> rx_last2to1 (up)   --> up[k] = its word[2k] |     --> rx_up[8b +: 8]
//                                      its clk750 (a register) = we ----------------+
//   clk (750 MHz) --> rst_sync --> rst_clk; re = every FIFO non-empty; rx_valid = re
//
// The FIFO is written on rck[b] itself with a write enable (rx_last2to1's clk750, high in the
// 1.5 GHz cycle after each new word; the word changes on rck's falling edge, half a cycle before
// the FIFO's writing rising edge), so no clock is generated on a divider's output: every clock
// here is a port. The detector's up bits (rx_u, four a 1.5 GHz cycle, each aligned with the odd
// sampler's bit of its pair) are packed by a second rx_last2to1 with the odd input tied to 0,
// so up pair k lands at its word[2k]: the eight up bits of a word line up with the
// pairs (word[2k], word[2k+1]) as catrak_logic expects; the tied-off bits and its unused clk750 are
// removed by synthesis. Both rx_last2to1 of a bit leave reset together on the same clock, so their
// word phases agree.
// The first word each FIFO takes after reset is the one that rx_last2to1's first falling edge after
// its reset presents ({half, 8'h00}: clk750 resets to 0 and rises with it). All NB FIFOs are read together when none is empty, so the words of one read left the sixteen
// bits at about the same time; a cycle where any FIFO is empty gives rx_valid = 0.
// Resets: rst (asynchronous, active high) asserts every domain's reset at once; each domain
// leaves reset on its own clock (rst_sync). rst_clk is catrak_logic's synchronous reset.
`timescale 1ps/1ps
`default_nettype none

module catrak_crossing #(
    parameter int NB         = 16        // DQ bits
) (
    input  wire              rst,        // asynchronous, active high
    input  wire  [NB-1:0]    rck,        // bit b's 1.5 GHz word clock (even rx_dmx4's clkout)
    input  wire  [4*NB-1:0]  rx_e,       // bit b's even rx_dmx4 q0..q3 at [4b +: 4] (q0 oldest)
    input  wire  [4*NB-1:0]  rx_o,       // bit b's odd rx_dmx4 q0..q3
    input  wire  [4*NB-1:0]  rx_u,       // bit b's detector up, four a cycle, aligned as rx_o
    input  wire              clk,        // the logic's 750 MHz clock
    output wire              rst_clk,    // reset released on clk
    output wire  [16*NB-1:0] rx_word,    // bit b's word at [16b +: 16]
    output wire  [8*NB-1:0]  rx_up,      // bit b's up at [8b +: 8]
    output wire              rx_valid    // the words hold new data this cycle
);
    wire [NB-1:0] empty;
    wire          re = ~|empty;
    assign rx_valid = re;

    rst_sync u_rst_clk (.clk(clk), .rst_in(rst), .rst_out(rst_clk));

    genvar b;
    generate
        for (b = 0; b < NB; b++) begin : g_bit
            wire        wrst, we, full;
            wire [15:0] word, upw;
            wire [7:0]  up;
            rst_sync u_rst (.clk(rck[b]), .rst_in(rst), .rst_out(wrst));
            rx_last2to1 u_data (
                .clk(rck[b]), .rst(wrst), .e(rx_e[4*b +: 4]), .o(rx_o[4*b +: 4]),
                .word(word), .clk750(we));
            rx_last2to1 u_up (
                .clk(rck[b]), .rst(wrst), .e(rx_u[4*b +: 4]), .o(4'b0000),
                .word(upw), .clk750());
            for (genvar k = 0; k < 8; k++) begin : g_up
                assign up[k] = upw[2*k];
            end
            word_fifo #(.W(24), .AW(3)) u_fifo (
                .wclk(rck[b]), .wrst(wrst), .we(we), .wdata({up, word}), .wfull(full),
                .rclk(clk), .rrst(rst_clk), .re(re),
                .rdata({rx_up[8*b +: 8], rx_word[16*b +: 16]}), .rempty(empty[b]));
        end
    endgenerate
endmodule

`default_nettype wire
