// train_seq -- the read-training sequencer: four steps in a memory PHY's read-training order, each
// with its own time-out count and result (0 not run, 1 pass, 2 fail, 3 time-out).
//
//   start --> TRIM: zero_in = 1; six phases (five SAR trials and the end check), each: wait SETTLE
//             |     cycles, count N/8 valid words (N decisions a sampler), decide.  Fail: a sampler
//             |     out of range.  Codes written to the trim registers.
//             +-> SCAN: for code 0..127: set the delay-line code, wait SETTLE cycles, count WIN
//             |     checked words (PRBS errors per bit), end the code.  Fail: no code where
//             |     all sixteen bits were error-free.  The code is set to the centre of the common eye,
//             |     (start + end) / 2 rounded down.
//             +-> CAL: with the delay line at the centre, each bit's cal code by a binary search
//             |     until its detector's votes balance (catrak_cal; its trial codes drive the
//             |     detectors while cal_active).  Fail: a bit whose balance lies outside 0..15.
//             |     Cal codes written, pass or fail (a failed bit's code at the nearer end).
//             +-> TRACK: tracking on; pass when THR qualified decisions have reached the detectors.
//             +-> FIN (done).  A fail or time-out in any step goes straight to FIN: the sequencer
//                 never waits for ever (every step's waits are bounded by its time-out count).
//
// The time-out counter is loaded with the step's count on entry and counts cycles down; at zero the
// step ends as time-out (a count of 0 times out at once). `cycles` counts the cycles from start to
// FIN: the training time.
`timescale 1ps/1ps
`default_nettype none

module train_seq #(
    parameter int N = 64                 // trim decisions a trial (a multiple of 8)
) (
    input  wire        clk,              // 750 MHz
    input  wire        rst,              // synchronous reset, active high
    input  wire        start,            // begin training (a pulse)
    input  wire [7:0]  settle,           // cycles waited after each code change
    input  wire [7:0]  win,              // checked words counted at each scan code (0 acts as 1)
    input  wire [19:0] to_trim,          // time-out counts of the four steps, cycles
    input  wire [19:0] to_scan,
    input  wire [19:0] to_cal,
    input  wire [19:0] to_track,
    input  wire [11:0] thr,              // tracking threshold (the TRACK step's decision count)
    input  wire        word_valid,       // registered words valid (trim counting)
    input  wire        chk_valid,        // checked words and votes valid (scan counting)
    input  wire [7:0]  nq,               // qualified decisions this cycle (all bits)
    input  wire        sar_done,         // all 32 searches done
    input  wire        sar_fail,         // a search failed
    input  wire [7:0]  eye_len,          // best run length (0: no eye)
    input  wire [6:0]  eye_start,
    input  wire        cal_done,
    input  wire        cal_fail,         // any bit failed
    output logic       zero_in,          // short rx_amp's inputs (trim step)
    output logic       trim_active,      // the samplers take the searches' trial codes
    output logic       sar_start, sar_count, sar_decide,
    output logic       scan_clear, scan_count, scan_code_end, scan_close,
    output logic [6:0] dline_val,        // code for the delay line
    output logic       dline_load,
    output logic       trim_load,        // write the searches' codes to the registers
    output logic       cal_start,
    output logic       cal_active,       // the calibration's trial codes drive the detectors
    output logic       cal_load,         // write the calibration's codes
    output logic       track_set,        // turn tracking on
    output logic       busy,
    output logic       done,
    output logic [6:0] centre,           // centre of the common eye (the trained delay-line code)
    output logic [7:0] status,           // {track, cal, scan, trim} results, 2 bits each
    output logic [31:0] cycles           // training time in cycles
);
    typedef enum logic [3:0] {
        S_IDLE, S_TRIM_SET, S_TRIM_CNT, S_TRIM_DEC, S_TRIM_END,
        S_SCAN_SET, S_SCAN_WIN, S_SCAN_END, S_SCAN_CLOSE, S_SCAN_CHK,
        S_CAL, S_TRACK, S_FIN
    } state_t;

    localparam logic [1:0] R_PASS = 2'd1, R_FAIL = 2'd2, R_TIMEOUT = 2'd3;

    state_t      st;
    logic [19:0] to_cnt;                 // time-out counter of the step
    logic [7:0]  sc;                     // settle counter
    logic [7:0]  wc;                     // words counted
    logic [2:0]  ph;                     // trim phase 0..5
    logic [6:0]  k;                      // scan code
    logic [15:0] qn;                     // qualified decisions seen in TRACK
    logic [7:0]  win1;
    logic        to_fire;
    logic [1:0]  step;                   // 0 trim, 1 scan, 2 cal, 3 track (which result a time-out sets)

    assign win1    = (win == 8'd0) ? 8'd1 : win;
    assign to_fire = (st != S_IDLE) && (st != S_FIN) && (to_cnt == 20'd0);
    assign centre  = 7'((9'(eye_start) + 9'(eye_start) + 9'(eye_len) - 9'd1) >> 1);

    // combinational strobes from the state
    always_comb begin
        zero_in       = (st == S_TRIM_SET) || (st == S_TRIM_CNT) || (st == S_TRIM_DEC) || (st == S_TRIM_END);
        trim_active   = zero_in;
        cal_active    = (st == S_CAL);
        sar_count     = (st == S_TRIM_CNT) && (sc == 8'd0) && word_valid && !to_fire;
        sar_decide    = (st == S_TRIM_DEC) && !to_fire;
        scan_count    = (st == S_SCAN_WIN) && chk_valid && !to_fire;
        scan_code_end = (st == S_SCAN_END) && !to_fire;
        scan_close    = (st == S_SCAN_CLOSE) && !to_fire;
        busy          = (st != S_IDLE) && (st != S_FIN);
        done          = (st == S_FIN);
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            st         <= S_IDLE;
            to_cnt     <= '0;
            sc         <= '0;
            wc         <= '0;
            ph         <= '0;
            k          <= '0;
            qn         <= '0;
            step       <= '0;
            status     <= '0;
            cycles     <= '0;
            sar_start  <= 1'b0;
            scan_clear <= 1'b0;
            dline_val  <= '0;
            dline_load <= 1'b0;
            trim_load  <= 1'b0;
            cal_start  <= 1'b0;
            cal_load   <= 1'b0;
            track_set  <= 1'b0;
        end else begin
            sar_start  <= 1'b0;
            scan_clear <= 1'b0;
            dline_load <= 1'b0;
            trim_load  <= 1'b0;
            cal_start  <= 1'b0;
            cal_load   <= 1'b0;
            track_set  <= 1'b0;
            if (busy) begin
                cycles <= cycles + 32'd1;
                if (to_cnt != 20'd0) to_cnt <= to_cnt - 20'd1;
            end
            if (start && !busy) begin
                st        <= S_TRIM_SET;
                status    <= '0;
                cycles    <= '0;
                step      <= 2'd0;
                to_cnt    <= to_trim;
                sar_start <= 1'b1;
                ph        <= '0;
                sc        <= settle;
                wc        <= '0;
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
                            trim_load <= 1'b1;
                            if (sar_fail) begin
                                status[1:0] <= R_FAIL;
                                st <= S_FIN;
                            end else begin
                                status[1:0] <= R_PASS;
                                step       <= 2'd1;
                                to_cnt     <= to_scan;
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
                            if (wc == win1 - 8'd1) begin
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
                        end else begin
                            status[3:2] <= R_PASS;
                            dline_val   <= centre;
                            dline_load  <= 1'b1;
                            step        <= 2'd2;
                            to_cnt      <= to_cal;
                            cal_start   <= 1'b1;
                            st          <= S_CAL;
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
                                step        <= 2'd3;
                                to_cnt      <= to_track;
                                track_set   <= 1'b1;
                                qn          <= '0;
                                st          <= S_TRACK;
                            end
                        end
                    end
                    // ---------------- tracking on ----------------
                    S_TRACK: begin
                        if (chk_valid) qn <= qn + 16'(nq);
                        if (qn >= 16'(thr)) begin
                            status[7:6] <= R_PASS;
                            st <= S_FIN;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end
endmodule

`default_nettype wire
