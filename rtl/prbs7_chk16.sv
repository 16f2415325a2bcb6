// prbs7_chk16 -- self-synchronising PRBS7 (x^7 + x^6 + 1) checker on 16-bit words at 750 MHz.
//
//   word[15:0] --+--------------------------+
//   valid        |  ext = {word, hist}      |    f[n] = word[n] ^ ext[n+1] ^ ext[n]
//                +-> hist <= word[15:9]     +--> err = OR of f  (registered)
//                                                err_valid (a word with a full history)
//
// The stream obeys b[n] = b[n-7] ^ b[n-6] (model/prbs.py). Each received bit is checked against
// the two received bits 7 and 6 before it, so the checker needs no seed and no word alignment: it
// is in step from the second valid word on, at any phase of the pattern and after any slip.
// word[0] is the oldest bit (rx_last2to1's order). One wrong bit fails up to three checks (its own
// and the two bits 6 and 7 later), so err is low for an error-free word and high for any word with
// an error in it or in the 7 bits before it.
// Why a flag and not a count: its users (the eye scan's pass of a code, the VERIFY step) ask only
// whether a checked word failed, so the sixteen checks meet in an OR tree (four levels) instead of
// a 16-bit popcount into a 5-bit register.
`timescale 1ps/1ps
`default_nettype none

module prbs7_chk16 (
    input  wire        clk,              // 750 MHz
    input  wire        rst,              // synchronous reset, active high
    input  wire        valid,            // word holds a received word this cycle
    input  wire [15:0] word,             // received bits, word[0] oldest
    output logic       err,              // the last valid word failed a check
    output logic       err_valid         // err is for a word checked this cycle against a full history
);
    logic [6:0]  hist;                   // bits 9..15 of the previous valid word (hist[0] oldest)
    logic        primed;                 // a previous word is in hist
    wire  [22:0] ext = {word, hist};
    wire  [15:0] f;

    for (genvar n = 0; n < 16; n++) begin : g_f
        assign f[n] = ext[n + 7] ^ ext[n + 1] ^ ext[n];
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            hist      <= '0;
            primed    <= 1'b0;
            err       <= 1'b0;
            err_valid <= 1'b0;
        end else begin
            err_valid <= valid & primed;
            if (valid) begin
                hist   <= word[15:9];
                primed <= 1'b1;
                err    <= |f;
            end
        end
    end
endmodule

`default_nettype wire
