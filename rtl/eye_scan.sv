// eye_scan -- the read eye scan's counting: per code, whether any of the sixteen DQ bits had a
// PRBS error; over the codes, the longest run of codes where all sixteen bits were error-free
// (the common eye), whose centre the sequencer sets the delay line to.
//
//   clear                    -> empty run, empty best
//   count (a checked word)   -> errf |= (any bit's err)
//   code_end (code c)        -> pass = no errf.  pass: open the run at c or extend it; fail: close
//                               the run.  The window's flags are cleared.
//   close                    -> close the run (after the last code)
//   closing a run: it is complete when a failing code lies on both sides of it (not cut by code 0
//   or by the end of the scan). A complete run beats a cut one; between two of the same kind the
//   longer wins, the first of equal ones stays. (A run cut by the range's end has an unknown
//   centre, and a delay line's steps differ along it, so a cut run can be longer in codes than a
//   whole eye elsewhere.)
//
// Outputs: the best run [best_start, best_start + best_len - 1] (its last code best_end, a
// register of its own: the deskew step sets the delay line to it with no add) and whether it is
// whole. The
// detectors' votes are not counted here: catrak_cal calibrates them by search at the centre
// (the per-bit vote sums of the run that an earlier calibration took from the scan are gone).
// Sizes: 128 codes, so a run is at most 128 long (8 bits).
`timescale 1ps/1ps
`default_nettype none

module eye_scan #(
    parameter int NB = 16                // DQ bits on the strobe
) (
    input  wire                 clk,     // 750 MHz
    input  wire                 rst,     // synchronous reset, active high
    input  wire                 clear,   // start of a scan
    input  wire                 count,   // this cycle's checked words count
    input  wire [NB-1:0]        err,     // per bit: the checked word failed (prbs7_chk16)
    input  wire                 code_end,// the window at `code` is over
    input  wire [6:0]           code,    // delay-line code of the window
    input  wire                 close,   // the scan is over
    output logic [6:0]          best_start,
    output logic [7:0]          best_len,// 0: no code where all bits were error-free
    output logic [6:0]          best_end,// the best run's last code (0 with no run)
    output logic                best_whole  // the best run is complete (failing codes on both sides)
);
    logic                errf;           // some bit had an error in this window
    logic                in_run;
    logic [6:0]          run_start;
    logic [7:0]          run_len;
    logic [6:0]          run_last;       // the run's last passing code
    logic                seen;           // a code has ended since clear
    logic                run_left;       // the run opened after a failing code
    logic                pass, close_now, better, whole;

    assign pass      = !errf;
    assign close_now = in_run && ((code_end && !pass) || close);
    assign whole     = run_left && code_end && !pass;
    assign better    = (whole && !best_whole) || (whole == best_whole && run_len > best_len);

    always_ff @(posedge clk) begin
        if (rst || clear) begin
            errf       <= 1'b0;
            in_run     <= 1'b0;
            seen       <= 1'b0;
            run_left   <= 1'b0;
            best_whole <= 1'b0;
            run_start  <= '0;
            run_len    <= '0;
            run_last   <= '0;
            best_end   <= '0;
            best_start <= '0;
            best_len   <= '0;
        end else begin
            if (count && err != '0) errf <= 1'b1;
            if (close_now && better) begin
                best_start <= run_start;
                best_len   <= run_len;
                best_end   <= run_last;
                best_whole <= whole;
            end
            if (close_now) in_run <= 1'b0;
            if (code_end) begin
                seen <= 1'b1;
                errf <= 1'b0;
                if (pass) begin
                    in_run   <= 1'b1;
                    run_last <= code;
                    if (!in_run) begin
                        run_start <= code;
                        run_len   <= 8'd1;
                        run_left  <= seen;
                    end else begin
                        run_len <= run_len + 8'd1;
                    end
                end
            end
        end
    end
endmodule

`default_nettype wire
