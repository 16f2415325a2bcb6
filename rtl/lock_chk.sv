// lock_chk -- the tracking loop's lock check for the sequencer's TRACK step.
//
//   clear            -> a new window: counts zero, the band's minimum and maximum at `code`
//   each cycle (en)  -> Q += nq (qualified decisions of all sixteen detectors), V += vote_sum,
//                       min / max of the delay-line code
//   Q >= WIN         -> the window is over: the end is registered (full, one cycle) and the
//                       count stops a cycle after that, so the window holds the cycle that brings
//                       Q to WIN and the two after it: WIN .. WIN + 383 decisions (WIN - 1 + 128
//                       + 2 x 128 at most; WIN 129 at 128 a cycle gives 512). Then, two cycles
//                       later, it passes when max - min <= BAND (the code stayed in a
//                       band of BAND + 1 codes) and |V| <= WIN / 8 (the votes balanced: the + share
//                       within 0.5 +- 1/16). A pass sets `locked` (held until clear); a miss opens
//                       the next window at once.
//
// Why both: the band alone passes a loop pinned at code 0 or 127 (the code cannot move while its
// votes all point one way); the balance alone passes a loop that still slews through a balanced
// stretch. At lock the bang-bang loop moves by THR votes a step, so the votes of a window net out
// to at most (BAND + 1) THR: at THR 256 and BAND 2, 768 of the 1024 that WIN = 8192 allows.
// Sizes: WIN up to 65535 (16-bit register); Q is kept as a down count rem = WIN - 1 - Q, 18 bits
// signed (WIN - 1 down to -384 at most), whose sign ends the window (Q >= WIN: no compare with
// WIN); V 18 bits signed (|V| <= Q). |V| is registered as V or, for V < 0, its ones' complement (|V| - 1)
// with the sign, and |V| <= WIN / 8 is then the carry out of one add (WIN / 8 + ~that + (V >= 0))
// instead of a negation and a compare. Nothing long between flops: the window's end is a
// registered sign, |V| and the span are registered before the final compare.
`timescale 1ps/1ps
`default_nettype none

module lock_chk (
    input  wire              clk,        // 750 MHz
    input  wire              rst,        // synchronous reset, active high
    input  wire              clear,      // start looking for lock (TRACK's first cycle)
    input  wire              en,         // count (the TRACK step)
    input  wire signed [8:0] vote_sum,   // a cycle's votes, all sixteen detectors (-128..128)
    input  wire [7:0]        nq,         // a cycle's qualified decisions (0..128)
    input  wire [6:0]        code,       // the delay-line code
    input  wire [15:0]       win,        // decisions a window (0 acts as 1)
    input  wire [3:0]        band,       // codes the code may span in a window (max - min)
    output logic             locked      // a window passed since clear
);
    typedef enum logic [1:0] {L_COUNT, L_EVAL1, L_EVAL2, L_DONE} lst_t;

    lst_t               st;
    logic signed [17:0] rem;             // w1 - 1 - Q: the window is full once it is negative
    logic signed [17:0] v;
    logic [6:0]         cmin, cmax;
    logic               full;            // registered: Q >= w1 (rem < 0)
    logic [17:0]        absv;            // |V| - (V < 0): V, or its ones' complement when negative
    logic               vneg;            // V < 0
    logic [18:0]        vchk;            // lim - |V| + ... : its top bit says |V| <= lim
    logic [6:0]         span;
    logic [15:0]        w1m1;            // w1 - 1 (w1 = win, 0 acting as 1)
    logic [17:0]        lim;             // w1 / 8 rounded down (= win / 8, 0 for win 0 as for 1)

    assign w1m1 = (win == 16'd0) ? 16'd0 : win - 16'd1;
    assign lim  = 18'(win[15:3]);
    // |V| <= lim: for V >= 0, lim - absv >= 0; for V < 0 (|V| = absv + 1), lim - absv - 1 >= 0;
    // both the carry out of lim + ~absv + (V >= 0)
    assign vchk = {1'b0, lim} + {1'b0, ~absv} + 19'(!vneg);
    // rem - nq as a carry select: the low 8 bits take nq, the high 10 only the borrow out of them,
    // so the high part's decrement (rem_hi - 1, from the register alone) is ready beside the low
    // subtraction and the borrow picks it with one multiplexer. The same function as the 18-bit
    // rem - nq; the ripple through all 18 bits was the worst setup path at ss in a flow run
    // (-37.5 ps after global routing with the 5 % derate).
    wire [8:0]          rem_lo_n = {1'b0, rem[7:0]} - {1'b0, nq};
    wire [9:0]          rem_hi_m1 = rem[17:8] - 10'd1;
    wire signed [17:0]  rem_n = {rem_lo_n[8] ? rem_hi_m1 : rem[17:8], rem_lo_n[7:0]};

    always_ff @(posedge clk) begin
        if (rst || clear || !en) begin
            st     <= L_COUNT;
            rem    <= $signed({2'b00, w1m1});
            v      <= '0;
            cmin   <= code;
            cmax   <= code;
            full   <= 1'b0;
            absv   <= '0;
            vneg   <= 1'b0;
            span   <= '0;
            locked <= 1'b0;
        end else begin
            case (st)
                L_COUNT: begin
                    rem  <= rem_n;
                    v    <= v + 18'(vote_sum);
                    if (code < cmin) cmin <= code;
                    if (code > cmax) cmax <= code;
                    full <= rem[17];
                    if (full) st <= L_EVAL1;
                end
                L_EVAL1: begin
                    absv <= v ^ {18{v[17]}};
                    vneg <= v[17];
                    span <= cmax - cmin;
                    st   <= L_EVAL2;
                end
                L_EVAL2: begin
                    if (vchk[18] && span <= 7'(band)) begin
                        locked <= 1'b1;
                        st     <= L_DONE;
                    end else begin
                        st   <= L_COUNT;
                        rem  <= $signed({2'b00, w1m1});
                        v    <= '0;
                        cmin <= code;
                        cmax <= code;
                        full <= 1'b0;
                    end
                end
                default: ;
            endcase
        end
    end
endmodule

`default_nettype wire
