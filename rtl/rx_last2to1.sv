// rx_last2to1 -- the RX demux's last 2:1 at 1.5 GHz: the two rx_dmx4 4-bit words (even sampler,
// DQS_I rising; odd sampler, DQS_I falling) into one 16-bit word at 750 MHz.
//
//            +----------------------------------------------------------+
//   e[3:0] ->|--+                                                        |
//   o[3:0] ->|--+-> interleave -> half h   (8 bits)                      |
//   clk    ->| on clk FALLING: c750 toggles; c750 = 1 -> 0: lo <= half    |--> word[15:0]
//   rst    ->|                              c750 = 0 -> 1: word <= {half, lo}  |--> clk750 (= c750)
//            +----------------------------------------------------------+
//
// Inputs: e[m] and o[m] are rx_dmx4's q_m (q0 the oldest of its four bits); clk is the even rx_dmx4's
// clkout (1.5 GHz). Both words are taken on clk's FALLING edge, half a clkout period after the even
// demux presents its word: the even word changes 14 to 34 ps after clk rising (cells/rx_dmx4.sp),
// the odd one half a DQS_I period after that again (its demux's clkout follows the even one's by
// half a DQS_I period, cells/rx_rstsync.sp), so each has about 200 ps or more on either side of the
// capturing edge, where a rising-edge capture would leave the even word only its 14 to 34 ps of
// hold (minus any clock-tree insertion delay).
// Pairing (fixed by construction): both demuxes' dividers are reset and released in the strobe's
// domain (cells/rx_rstsync.sp), so in every start state the odd word taken with the even word holds
// the odd bits that follow that word's even bits on the line: half = {o3, e3, ..., o0, e0}.
// Bit order (word[0] is the oldest bit on the line, word[15] the newest):
//   word[8h + 2m]     = e[m] of half h      (even sampler: line bits 0, 2, 4, ... of the word)
//   word[8h + 2m + 1] = o[m] of half h      (odd sampler: line bits 1, 3, 5, ...)
//   half h = 0 is the older 1.5 GHz cycle, h = 1 the newer.
// So even bit k of the word is word[2k] and odd bit k is word[2k+1]: the detector's k-th qualifying
// pair (an even bit and the odd bit after it) is (word[2k], word[2k+1]).
// word and clk750 change together on the clk falling edge where clk750 rises; word holds for two clk
// cycles. The 16-bit word boundary (which two halves make a word) is fixed by rst too: rst is
// released while clk stands still (the demuxes' clkout is held low while their dividers are reset),
// and the first clk falling edge after it presents a word. The PRBS checker finds the word's bit
// latency by itself.
//
// Reset (asynchronous, active high): clk750 = 0, every data flop 0, so no output is X after reset;
// the first clk falling edge after rst falls presents {half, 8'h00} (the demuxes' first words after
// their reset still hold bits from before it), the second loads the older half, the third presents
// the first word made only of bits demuxed after the reset.
`timescale 1ps/1ps
`default_nettype none

module rx_last2to1 (
    input  wire        clk,              // 1.5 GHz, the even rx_dmx4's clkout (words taken on its fall)
    input  wire        rst,              // asynchronous reset, active high (cells/rx_rstsync.sp's rstl)
    input  wire  [3:0] e,                // even rx_dmx4 q0..q3 (q0 oldest)
    input  wire  [3:0] o,                // odd rx_dmx4 q0..q3 (q0 oldest)
    output logic [15:0] word,            // 16-bit word at 750 MHz, word[0] oldest
    output logic       clk750            // 750 MHz word clock: rises when word changes
);
    logic [7:0] lo;                      // older half of the word being built
    logic [7:0] half;

    always_comb begin
        for (int m = 0; m < 4; m++) begin
            half[2*m]     = e[m];
            half[2*m + 1] = o[m];
        end
    end

    always_ff @(negedge clk or posedge rst) begin
        if (rst) begin
            lo     <= '0;
            word   <= '0;
            clk750 <= 1'b0;
        end else begin
            clk750 <= ~clk750;
            if (clk750) lo <= half;
            else        word <= {half, lo};
        end
    end
endmodule

`default_nettype wire
