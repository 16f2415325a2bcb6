// tx_prbs8 -- the TX stream generator: PRBS7 (x^7 + x^6 + 1), eight bits a 1.5 GHz cycle for the
// 8:1 serialiser tx_ser8 (d[0] is the first bit on the 12 Gb/s line, d[7] the last).
//
//            +-----------------------------+
//   clk1g5 ->| s[6:0] --8 steps--> s'      |
//   rst    ->| d[i] = bit i of the next 8  |--> d[7:0]  (to tx_ser8 d0..d7)
//            +-----------------------------+
//
// Sequence: the shift register of model/prbs.py: state s[6:0], output s[6], next state
// {s[5:0], s[6] ^ s[5]}; the first seven bits of the stream are SEED, MSB first. Eight steps are
// unrolled in one cycle, so word j holds stream bits 8j .. 8j+7 with d[i] = bit 8j+i, equal to
// model.prbs.words(model.prbs.prbs7(n, SEED), 8)[i][j].
//
// Reset (asynchronous, active high): d = word 0 and the state = SEED advanced by eight bits, so that
// word 0 is on d while rst is high and every rising edge of clk1g5 after rst falls presents the next
// word (word 1 at the first edge). Every flop has this reset state, so no output is X after reset.
`timescale 1ps/1ps
`default_nettype none

module tx_prbs8 #(
    parameter logic [6:0] SEED = 7'h7F   // first seven bits of the stream, MSB first; 1..127 (0 locks up)
) (
    input  wire       clk1g5,            // 1.5 GHz word clock from tx_ser8
    input  wire       rst,               // asynchronous reset, active high
    output logic [7:0] d                 // d[0] first on the line
);
    // the next eight bits from state s
    function automatic logic [7:0] word_of(input logic [6:0] s);
        logic [6:0] t;
        t = s;
        for (int i = 0; i < 8; i++) begin
            word_of[i] = t[6];
            t = {t[5:0], t[6] ^ t[5]};
        end
    endfunction

    // the state eight bits on
    function automatic logic [6:0] adv8(input logic [6:0] s);
        logic [6:0] t;
        t = s;
        for (int i = 0; i < 8; i++) t = {t[5:0], t[6] ^ t[5]};
        adv8 = t;
    endfunction

    logic [6:0] s;

    always_ff @(posedge clk1g5 or posedge rst) begin
        if (rst) begin
            d <= word_of(SEED);
            s <= adv8(SEED);
        end else begin
            d <= word_of(s);
            s <= adv8(s);
        end
    end
endmodule

`default_nettype wire
