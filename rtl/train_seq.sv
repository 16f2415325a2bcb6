// train_seq -- the read-training sequencer: six steps in a memory PHY's read-training order (trim,
// scan, per-bit deskew, the scan again, cal, track, verify), each with its own time-out count and
// result (0 not run, 1 pass, 2 fail, 3 time-out).
//
//   start --> (first the word crossing is re-centred: `recentre` pulses once, in the cycle after
//             |     the edge that takes start; retrain too; see below)
//             +-> TRIM: zero_in = 1; six phases (five SAR trials and the end check), each: wait
//             |     SETTLE cycles, count N/8 valid words (N decisions a sampler), decide.  Fail: a sampler
//             |     out of range.  The searches write their trials and results into the trim
//             |     registers themselves (trim_sar).
//             +-> SCAN: for code 0..127: set the delay-line code, wait SETTLE cycles, count WIN
//             |     checked words (PRBS errors and votes per bit), end the code.  Fail: no code where
//             |     all sixteen bits were error-free.  The first scan (every DSKW code at 32, set at
//             |     the training's entry) goes on to DESKEW with the common eye [Lc, Rc] (its first
//             |     and last passing code, held in eye_scan until the next scan); the second goes on to
//             |     CAL with the code set to the centre of the common eye, (start + end) / 2 rounded
//             |     down.
//             +-> DESKEW: trials of every bit's DSKW code at once (dskw_search), each: wait
//             |     SETTLE cycles, count WIN checked words (the scan's SCAN_WIN), decide per bit
//             |     (pass: no PRBS error in the bit's words).  Delay line at Rc for the search
//             |     upward from 32 for the largest passing code cR (steps of 4 codes until the bit
//             |     fails, then two binary trials), at Lc for the search downward for the smallest
//             |     passing code cL (the same; 6 to 18 trials in all); then every code =
//             |     (cR + cL) / 2 rounded down (one bit a cycle, sixteen cycles).  Fail: a bit
//             |     whose search hit the end of its side (cR = 63 or cL = 1: 30 codes either way
//             |     from 32 are in range; every bit's code written still).  So the step takes up a
//             |     spread of the sixteen bits' arrivals, earliest to latest, of about 11.7 / 16.9 /
//             |     8.9 ps at tt / ss / ff: 30 codes of rx_dskw from 32, the shorter side (the dskw
//             |     bench's tables, code 32 to 62: 11.88 / 17.17 / 8.94 ps, code 2 to 32: 11.72 /
//             |     16.89 / 8.86 ps); a wider spread fails it (DSKW_FAIL).  The design allocates
//             |     the bits' DQ skew within +-1.5 ps (model/assumed.py).
//             |     Pass: the scan again from code 0 (its own TO_SCAN count; STATUS's scan field
//             |     back to 0 while it runs, then its result), the sixteen eyes now on one another.
//             +-> CAL: with the delay line at the centre, each bit's cal code by a binary search
//             |     until its detector's votes balance (catrak_cal; its trial codes drive the
//             |     detectors while cal_active).  Fail: a bit whose balance lies outside 0..15.
//             |     Cal codes written, pass or fail (a failed bit's code at the nearer end).
//             +-> TRACK: tracking on; pass on a real lock (lock_chk): over a window of LOCK_WIN
//             |     qualified decisions the delay-line code stayed within LOCK_BAND codes and the
//             |     votes balanced (|sum| <= LOCK_WIN / 8).  A window that misses starts the next;
//             |     no lock within the step's time-out is a time-out (3), the step's fail.
//             +-> VERIFY: tracking on. First the word crossing is re-centred: `recentre` pulses
//             |     once (catrak_logic's rx_recentre; the crossing re-centres its read pointer
//             |     within 8 cycles of the pulse, words may be dropped or repeated meanwhile), then
//             |     RC_WAIT = 16 cycles (the 8, the 3-edge path of a word from the crossing to this
//             |     block's chk_err, a word of checker history and margin) and SETTLE cycles pass
//             |     uncounted. Then VERIFY_WORDS checked words of every bit, each judged by its
//             |     own result (chk_err with chk_err_valid, registered together): pass if no PRBS
//             |     error in any of them, else fail. No word checked before the counting began
//             |     is judged, none after its last.
//             +-> FIN (done).  A fail or time-out in any step goes straight to FIN: the sequencer
//                 never waits for ever (every step's waits are bounded by its time-out count).
//
//   retrain (a pulse, not busy): the same from SCAN on; the trims and the trim step's result stay.
//   Both start and retrain set every DSKW code to 32 at the entry (`dskw_init`).
//   The entry's re-centre (start and retrain): the scan, the trim search and the calibration
//   then count words read from a read point that was just set, 2 to 3 whole read cycles after
//   the words' write (catrak_crossing's header), not from one that drifted since the last
//   re-centre (up to 4 cycles; a word is lost beyond that). The crossing completes it within
//   three cycles of the pulse, which the step's first SETTLE wait covers: the words read then
//   (one cycle without rx_valid, a word that may be skipped or repeated, and the PRBS check of
//   the word after it) are all before the first counted word at SETTLE >= 8, the least SETTLE
//   that the loop's latency asks anyway (catrak_regs' SETTLE_RESET, tests/cocotb/tb_latency.py).
//   catrak_regs treats a start or retrain pulse as busy already (its STATUS busy and write rules).
//   abort (a pulse, busy): straight to FIN; the running step's result stays 0 (not run), and
//   `aborted` pulses (catrak_regs keeps it as a sticky error). The codes are the registers'.
//
// The time-out counter is loaded with the step's count on entry and counts cycles down; at zero the
// step ends as time-out (a count of 0 times out at once; the fire is registered, one cycle late).
// An abort or a time-out in DESKEW leaves its last trial codes in the DSKW registers (and at the
// bits' deskew cells; in its last cycles, the bits combined so far with their results), as one
// in TRIM or CAL leaves that step's.
// It is two 10-bit halves (the high half steps when the low one is 0), so no 20-bit carry chain
// sits between flops. `cycles` counts the cycles from start to FIN (the training time): 24 bits
// (seven step runs of at most 2^20 cycles each stay below 2^23), two 12-bit halves with a registered
// carry (the high half takes a carry one cycle after the low half wrapped).
`timescale 1ps/1ps
`default_nettype none

module train_seq #(
    parameter int N = 64                 // trim decisions a trial (a multiple of 8)
) (
    input  wire        clk,              // 750 MHz
    input  wire        rst,              // synchronous reset, active high
    input  wire        start,            // begin training (a pulse)
    input  wire        retrain,          // begin training at SCAN (a pulse)
    input  wire        abort,            // end training now (a pulse)
    input  wire [7:0]  settle,           // cycles waited after each code change
    input  wire [7:0]  win,              // checked words counted at each scan code (0 acts as 1)
    input  wire [19:0] to_trim,          // time-out counts of the five steps, cycles
    input  wire [19:0] to_scan,
    input  wire [19:0] to_cal,
    input  wire [19:0] to_track,
    input  wire [19:0] to_verify,
    input  wire [19:0] to_dskw,
    input  wire [15:0] verify_words,     // checked words of the VERIFY step (0 acts as 1)
    input  wire        word_valid,       // registered words valid (trim counting)
    input  wire        chk_valid,        // checked words valid (scan counting)
    input  wire        chk_err,          // registered: some bit's checked word had an error
    input  wire        chk_err_valid,    // registered with chk_err: chk_err is a checked word's (verify)
    input  wire        locked,           // lock_chk: a lock window passed
    input  wire        sar_done,         // all 32 searches done
    input  wire        sar_fail,         // a search failed
    input  wire [7:0]  eye_len,          // best run length (0: no eye)
    input  wire [6:0]  eye_start,
    input  wire [6:0]  eye_end,          // the best run's last code (Rc: the deskew's upward searches)
    input  wire        cal_done,
    input  wire        cal_fail,         // any bit failed
    input  wire        dskw_turn,        // dskw_search: the last upward trial runs
    input  wire        dskw_last,        // dskw_search: the last trial runs
    input  wire        dskw_fail,        // dskw_search: a bit out of range
    input  wire        dskw_done,        // dskw_search: the combine wrote the last bit
    output logic       zero_in,          // short rx_amp's inputs (trim step)
    output logic       sar_start, sar_count, sar_decide,
    output logic       scan_clear, scan_count, scan_code_end, scan_close,
    output logic [6:0] dline_val,        // code for the delay line
    output logic       dline_load,
    output logic       dskw_init,        // every DSKW code to 32 (the training's entry)
    output logic       dskw_start, dskw_count, dskw_decide, dskw_combine,
    output logic       dskw_active,      // the DESKEW step runs (dskw_search's combine runs only then)
    output logic       cal_start,
    output logic       cal_active,       // the calibration's trial codes drive the detectors
    output logic       cal_load,         // write the calibration's codes
    output logic       track_set,        // turn tracking on
    output logic       lock_clear,       // lock_chk: start looking (TRACK's entry)
    output logic       track_step,       // the TRACK step runs (lock_chk counts)
    output logic       aborted,          // an abort ended the training (a pulse)
    output logic       recentre,         // re-centre the word crossing (a pulse: a training's entry, VERIFY's)
    output logic       busy,
    output logic       done,
    output logic [6:0] centre,           // centre of the common eye (the trained delay-line code)
    output logic [11:0] status,          // {dskw, verify, track, cal, scan, trim} results, 2 bits each
    output logic [23:0] cycles           // training time in cycles
);
    typedef enum logic [4:0] {
        S_IDLE, S_TRIM_SET, S_TRIM_CNT, S_TRIM_DEC, S_TRIM_END,
        S_SCAN_SET, S_SCAN_WIN, S_SCAN_END, S_SCAN_CLOSE, S_SCAN_CHK,
        S_CAL, S_TRACK, S_VERIFY, S_VERIFY_END, S_FIN,
        S_RC_WAIT, S_VERIFY_SET,          // VERIFY's re-centre wait and settle, before its count
        S_DSKW_SET, S_DSKW_WIN, S_DSKW_DEC, S_DSKW_END, S_DSKW_CHK
    } state_t;

    localparam logic [7:0] RC_WAIT = 8'd16;  // cycles after the re-centre pulse (header)

    localparam logic [1:0] R_PASS = 2'd1, R_FAIL = 2'd2, R_TIMEOUT = 2'd3;

    state_t      st;
    logic [9:0]  to_lo, to_hi;           // time-out counter of the step (two halves)
    logic        to_zero;                // registered: the counter is at zero
    logic [11:0] cyc_lo, cyc_hi;         // training time (two halves)
    logic        cyc_c;                  // registered carry of the low half
    logic [15:0] vw;                     // words checked in VERIFY
    logic        verr;                   // an error seen in VERIFY
    logic [7:0]  sc;                     // settle counter
    logic [7:0]  wc;                     // words counted
    logic [2:0]  ph;                     // trim phase 0..5
    logic [6:0]  k;                      // scan code
    logic [7:0]  win1;
    logic        to_fire;
    logic [2:0]  step;                   // 0 trim, 1 scan, 2 cal, 3 track, 4 verify, 5 deskew (a time-out's result)
    logic        rescan;                 // the scan running is the second (after DESKEW)
    logic [15:0] vw1;

    assign win1    = (win == 8'd0) ? 8'd1 : win;
    assign to_fire = (st != S_IDLE) && (st != S_FIN) && to_zero;
    assign vw1     = (verify_words == 16'd0) ? 16'd1 : verify_words;
    assign cycles  = {cyc_hi, cyc_lo};
    // (2 start + len - 1) / 2 rounded down = start + (len - 1) / 2 (the same for every value)
    wire [7:0] len_m1 = eye_len - 8'd1;
    assign centre  = 7'(eye_start + len_m1[7:1]);
    // each time-out count's zero, from its register (the load takes the entered step's flag, no
    // compare after the count's 6-to-1 choice)
    wire [5:0] to_z = {to_dskw == 20'd0, to_verify == 20'd0, to_track == 20'd0, to_cal == 20'd0,
                       to_scan == 20'd0, to_trim == 20'd0};

    // combinational strobes from the state
    always_comb begin
        zero_in       = (st == S_TRIM_SET) || (st == S_TRIM_CNT) || (st == S_TRIM_DEC) || (st == S_TRIM_END);
        cal_active    = (st == S_CAL);
        sar_count     = (st == S_TRIM_CNT) && (sc == 8'd0) && word_valid && !to_fire;
        sar_decide    = (st == S_TRIM_DEC) && !to_fire;
        scan_count    = (st == S_SCAN_WIN) && chk_valid && !to_fire;
        scan_code_end = (st == S_SCAN_END) && !to_fire;
        scan_close    = (st == S_SCAN_CLOSE) && !to_fire;
        dskw_count    = (st == S_DSKW_WIN) && chk_valid && !to_fire;
        dskw_decide   = (st == S_DSKW_DEC) && !to_fire;
        dskw_active   = (st == S_DSKW_SET) || (st == S_DSKW_WIN) || (st == S_DSKW_DEC) ||
                        (st == S_DSKW_END) || (st == S_DSKW_CHK);
        busy          = (st != S_IDLE) && (st != S_FIN);
        track_step    = (st == S_TRACK);
        done          = (st == S_FIN);
    end


    // the time-out counter's load (a step's entry) and the scan's entry, shared by TRIM_END and
    // retrain
    logic        to_ld;
    logic [2:0]  to_sel;                 // the step entered (its time-out count is loaded)
    logic [19:0] to_ldv;

    always_ff @(posedge clk) begin
        if (rst) begin
            st         <= S_IDLE;
            to_lo      <= '0;
            to_hi      <= '0;
            to_zero    <= 1'b1;
            cyc_lo     <= '0;
            cyc_hi     <= '0;
            cyc_c      <= 1'b0;
            sc         <= '0;
            wc         <= '0;
            ph         <= '0;
            k          <= '0;
            vw         <= '0;
            verr       <= 1'b0;
            step       <= '0;
            status     <= '0;
            sar_start  <= 1'b0;
            scan_clear <= 1'b0;
            dline_val  <= '0;
            dline_load <= 1'b0;
            cal_start  <= 1'b0;
            cal_load   <= 1'b0;
            track_set  <= 1'b0;
            lock_clear <= 1'b0;
            aborted    <= 1'b0;
            recentre   <= 1'b0;
            dskw_init  <= 1'b0;
            dskw_start <= 1'b0;
            dskw_combine <= 1'b0;
            rescan     <= 1'b0;
        end else begin
            to_ld  = 1'b0;
            to_sel = '0;
            sar_start  <= 1'b0;
            scan_clear <= 1'b0;
            dline_load <= 1'b0;
            cal_start  <= 1'b0;
            cal_load   <= 1'b0;
            track_set  <= 1'b0;
            lock_clear <= 1'b0;
            aborted    <= 1'b0;
            recentre   <= 1'b0;
            dskw_init  <= 1'b0;
            dskw_start <= 1'b0;
            dskw_combine <= 1'b0;
            // training time: two halves, the carry registered
            cyc_c  <= busy && (cyc_lo == 12'hFFF);
            cyc_hi <= cyc_hi + 12'(cyc_c);
            if (busy) cyc_lo <= cyc_lo + 12'd1;
            if ((start || retrain) && !busy) begin
                cyc_lo  <= '0;
                cyc_hi  <= '0;
                cyc_c   <= 1'b0;
                recentre <= 1'b1;                   // the crossing re-centred at the entry (header)
                dskw_init <= 1'b1;                  // every DSKW code at 32 for the first scan
                rescan   <= 1'b0;
                if (start) begin
                    st        <= S_TRIM_SET;
                    status    <= '0;
                    step      <= 3'd0;
                    to_ld     = 1'b1;
                    to_sel    = 3'd0;
                    sar_start <= 1'b1;
                    ph        <= '0;
                    sc        <= settle;
                    wc        <= '0;
                end else begin                      // retrain: from the scan, trims kept
                    status[11:2] <= '0;
                    step        <= 3'd1;
                    to_ld       = 1'b1;
                    to_sel      = 3'd1;
                    scan_clear  <= 1'b1;
                    k           <= '0;
                    dline_val   <= '0;
                    dline_load  <= 1'b1;
                    sc          <= settle;
                    wc          <= '0;
                    st          <= S_SCAN_SET;
                end
            end else if (abort && busy) begin
                aborted <= 1'b1;
                st      <= S_FIN;
            end else if (to_fire) begin
                status[2*step +: 2] <= R_TIMEOUT;
                st <= S_FIN;
            end else begin
                case (st)
                    // ---------------- trim search ----------------
                    S_TRIM_SET: begin                  // the sequencer's first cycle: searches start
                        st <= S_TRIM_CNT;
                    end
                    S_TRIM_CNT: begin
                        if (sc != 8'd0) sc <= sc - 8'd1;
                        else if (word_valid) begin
                            if (wc == 8'(N / 8 - 1)) begin
                                wc <= '0;
                                st <= S_TRIM_DEC;
                            end else wc <= wc + 8'd1;
                        end
                    end
                    S_TRIM_DEC: begin
                        if (ph == 3'd5) st <= S_TRIM_END;
                        else begin
                            ph <= ph + 3'd1;
                            sc <= settle;
                            st <= S_TRIM_CNT;
                        end
                    end
                    S_TRIM_END: begin
                        if (sar_done) begin
                            if (sar_fail) begin
                                status[1:0] <= R_FAIL;
                                st <= S_FIN;
                            end else begin
                                status[1:0] <= R_PASS;
                                step       <= 3'd1;
                                to_ld      = 1'b1;
                                to_sel     = 3'd1;
                                scan_clear <= 1'b1;
                                k          <= '0;
                                dline_val  <= '0;
                                dline_load <= 1'b1;
                                sc         <= settle;
                                wc         <= '0;
                                st         <= S_SCAN_SET;
                            end
                        end
                    end
                    // ---------------- read eye scan ----------------
                    S_SCAN_SET: begin
                        if (sc != 8'd0) sc <= sc - 8'd1;
                        else st <= S_SCAN_WIN;
                    end
                    S_SCAN_WIN: begin
                        if (chk_valid) begin
                            if (wc + 8'd1 == win1) begin
                                wc <= '0;
                                st <= S_SCAN_END;
                            end else wc <= wc + 8'd1;
                        end
                    end
                    S_SCAN_END: begin                  // eye_scan takes code k this cycle
                        if (k == 7'd127) st <= S_SCAN_CLOSE;
                        else begin
                            k          <= k + 7'd1;
                            dline_val  <= k + 7'd1;
                            dline_load <= 1'b1;
                            sc         <= settle;
                            st         <= S_SCAN_SET;
                        end
                    end
                    S_SCAN_CLOSE: st <= S_SCAN_CHK;
                    S_SCAN_CHK: begin
                        if (eye_len == 8'd0) begin
                            status[3:2] <= R_FAIL;
                            st <= S_FIN;
                        end else if (!rescan) begin    // the first scan: on to DESKEW at Rc
                            status[3:2] <= R_PASS;
                            dline_val   <= eye_end;
                            dline_load  <= 1'b1;
                            step        <= 3'd5;
                            to_ld       = 1'b1;
                            to_sel      = 3'd5;
                            dskw_start  <= 1'b1;
                            rescan      <= 1'b1;
                            sc          <= settle;
                            wc          <= '0;
                            st          <= S_DSKW_SET;
                        end else begin
                            status[3:2] <= R_PASS;
                            dline_val   <= centre;
                            dline_load  <= 1'b1;
                            step        <= 3'd2;
                            to_ld       = 1'b1;
                            to_sel      = 3'd2;
                            cal_start   <= 1'b1;
                            st          <= S_CAL;
                        end
                    end
                    // ---------------- per-bit deskew (dskw_search) ----------------
                    S_DSKW_SET: begin
                        if (sc != 8'd0) sc <= sc - 8'd1;
                        else st <= S_DSKW_WIN;
                    end
                    S_DSKW_WIN: begin
                        if (chk_valid) begin
                            if (wc + 8'd1 == win1) begin
                                wc <= '0;
                                st <= S_DSKW_DEC;
                            end else wc <= wc + 8'd1;
                        end
                    end
                    S_DSKW_DEC: begin                  // dskw_search decides this cycle
                        if (dskw_last) begin
                            dskw_combine <= 1'b1;
                            st <= S_DSKW_END;
                        end else begin
                            if (dskw_turn) begin       // the downward search at Lc
                                dline_val  <= eye_start;
                                dline_load <= 1'b1;
                            end
                            sc <= settle;
                            st <= S_DSKW_SET;
                        end
                    end
                    S_DSKW_END: begin                  // dskw_search combines, a bit a cycle
                        if (dskw_done) st <= S_DSKW_CHK;
                    end
                    S_DSKW_CHK: begin
                        if (dskw_fail) begin
                            status[11:10] <= R_FAIL;
                            st <= S_FIN;
                        end else begin                 // the scan again, the eyes on one another
                            status[11:10] <= R_PASS;
                            status[3:2]   <= 2'd0;
                            step          <= 3'd1;
                            to_ld         = 1'b1;
                            to_sel        = 3'd1;
                            scan_clear    <= 1'b1;
                            k             <= '0;
                            dline_val     <= '0;
                            dline_load    <= 1'b1;
                            sc            <= settle;
                            wc            <= '0;
                            st            <= S_SCAN_SET;
                        end
                    end
                    // ---------------- detector offset calibration ----------------
                    S_CAL: begin
                        if (cal_done && !cal_start) begin
                            cal_load <= 1'b1;          // failed bits end at 0 or 15 (catrak_cal)
                            if (cal_fail) begin
                                status[5:4] <= R_FAIL;
                                st <= S_FIN;
                            end else begin
                                status[5:4] <= R_PASS;
                                step        <= 3'd3;
                                to_ld       = 1'b1;
                                to_sel      = 3'd3;
                                track_set   <= 1'b1;
                                lock_clear  <= 1'b1;
                                st          <= S_TRACK;
                            end
                        end
                    end
                    // ---------------- tracking on, until a real lock ----------------
                    S_TRACK: begin
                        if (locked && !lock_clear) begin
                            status[7:6] <= R_PASS;
                            step        <= 3'd4;
                            to_ld       = 1'b1;
                            to_sel      = 3'd4;
                            recentre    <= 1'b1;
                            wc          <= RC_WAIT - 8'd1;
                            st          <= S_RC_WAIT;
                        end
                    end
                    // ---------------- PRBS clean with tracking on ----------------
                    S_RC_WAIT: begin                   // the crossing re-centres (recentre pulsed)
                        if (wc != 8'd0) wc <= wc - 8'd1;
                        else begin
                            sc <= settle;
                            st <= S_VERIFY_SET;
                        end
                    end
                    S_VERIFY_SET: begin
                        if (sc != 8'd0) sc <= sc - 8'd1;
                        else begin
                            vw   <= vw1;
                            verr <= 1'b0;
                            st   <= S_VERIFY;
                        end
                    end
                    S_VERIFY: begin                    // each word with its own result
                        if (chk_err_valid) begin
                            if (chk_err) verr <= 1'b1;
                            if (vw == 16'd1) st <= S_VERIFY_END;
                            else vw <= vw - 16'd1;
                        end
                    end
                    S_VERIFY_END: begin
                        status[9:8] <= verr ? R_FAIL : R_PASS;
                        st <= S_FIN;
                    end
                    default: ;
                endcase
            end
            // the time-out counter: load on a step's entry, else count down while busy
            case (to_sel)
                3'd0:    to_ldv = to_trim;
                3'd1:    to_ldv = to_scan;
                3'd2:    to_ldv = to_cal;
                3'd3:    to_ldv = to_track;
                3'd4:    to_ldv = to_verify;
                default: to_ldv = to_dskw;
            endcase
            if (to_ld) begin
                to_hi   <= to_ldv[19:10];
                to_lo   <= to_ldv[9:0];
                to_zero <= to_z[to_sel];
            end else if (busy) begin
                if (to_lo != 10'd0) to_lo <= to_lo - 10'd1;
                else if (to_hi != 10'd0) begin
                    to_lo <= 10'h3FF;
                    to_hi <= to_hi - 10'd1;
                end
                to_zero <= to_zero || (to_hi == 10'd0 && to_lo == 10'd1);
            end
        end
    end
endmodule

`default_nettype wire
