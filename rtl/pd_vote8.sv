// pd_vote8 -- the votes of one detector in one 750 MHz cycle (combinational).
//
//   word[2k] (e), word[2k+1] (o), up[k]  -->  q = e ^ o;  vote = q ? (up == o ? +1 : -1) : 0
//   k = 0..7                              -->  sum = sum of the eight votes,  nq = number of q
//
// The detector's up reaches the logic deserialised like the odd sampler's data: eight up bits a
// cycle, up[k] being the detector's decision on the DQ edge between even bit word[2k] and odd bit
// word[2k+1] (the pair that qualifies it). A decision counts only where e != o (an edge was there).
// Vote +1 ("strobe early, raise the delay code") iff up == o: on a rising edge (o = 1) up = 1 means
// the edge came after dqs_q's rise, i.e. the strobe is early; a falling edge inverts up.
`timescale 1ps/1ps
`default_nettype none

module pd_vote8 (
    input  wire [15:0]       word,       // one DQ bit's 16-bit word, word[2k] even, word[2k+1] odd
    input  wire [7:0]        up,         // the detector's eight decisions, up[k] for pair k
    output wire signed [4:0] sum,        // sum of the votes, -8..+8
    output wire  [3:0]       nq          // number of qualified decisions, 0..8
);
    // The sum as a tree of the pairs' own signed votes (each -1, 0 or +1 in two bits: {q & ~plus,
    // q}), three adder levels of 2, 3 and 4 bits, so that the sum's path from the word register
    // holds no subtraction after a popcount; nq is a popcount beside it (it reaches the lock
    // check's count, not the sum). The earlier form, 2 np - nq after two popcounts, was the worst
    // setup path at ss in a flow run (w_q to vsum_q through FAx1 and HAxp5 chains, -18 ps after
    // global routing with the 5 % derate).
    wire [7:0] q, plus;
    for (genvar k = 0; k < 8; k++) begin : g_pair
        assign q[k]    = word[2*k] ^ word[2*k + 1];
        assign plus[k] = q[k] & (up[k] == word[2*k + 1]);
    end
    wire signed [1:0] v  [8];                // pair k's vote: +1 = 01, -1 = 11, 0 = 00
    wire signed [2:0] s2 [4];                // two pairs, -2..+2
    wire signed [3:0] s4 [2];                // four pairs, -4..+4
    for (genvar k = 0; k < 8; k++) begin : g_vote
        assign v[k] = {q[k] & ~plus[k], q[k]};
    end
    for (genvar j = 0; j < 4; j++) begin : g_s2
        assign s2[j] = $signed({v[2*j][1], v[2*j]}) + $signed({v[2*j + 1][1], v[2*j + 1]});
    end
    for (genvar j = 0; j < 2; j++) begin : g_s4
        assign s4[j] = $signed({s2[2*j][2], s2[2*j]}) + $signed({s2[2*j + 1][2], s2[2*j + 1]});
    end
    assign sum = $signed({s4[0][3], s4[0]}) + $signed({s4[1][3], s4[1]});
    assign nq  = (({3'd0, q[0]} + {3'd0, q[1]}) + ({3'd0, q[2]} + {3'd0, q[3]}))
               + (({3'd0, q[4]} + {3'd0, q[5]}) + ({3'd0, q[6]} + {3'd0, q[7]}));
endmodule

`default_nettype wire
