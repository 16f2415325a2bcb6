// catrak_regs -- the register block on a simple bus (one 32-bit word an address, 750 MHz).
//
//   bus_en & bus_we  -> write bus_wdata at bus_addr (the same cycle's edge)
//   bus_en & !bus_we -> bus_rdata = register at bus_addr on the next cycle
//   the sequencer writes the code registers (dline_load, cal_load; priority over the bus); the
//   tracking steps move the delay-line code (clamped at 0 and 127).
//
// Busy as the bus sees it (STATUS bit 0, and every rule below that says busy) is the sequencer's
// busy or a start or retrain pending: it rises in the cycle after the edge that takes an accepted
// START (or retrain) write, one cycle before the sequencer's own busy, so no write falls between
// the two. While busy, bus writes to the code registers (TRIM[s], DLINE, CAL[i], DSKW[i]) are refused and
// flagged (ERR bit 3): the register keeps what the sequencer gives it. Configuration registers
// are written at any time; the sequencer takes each at the next use (THR at the next tracking
// step, SETTLE and the time-outs at the next wait or step entry).
//
// One store a trained code, a flop a bit that the bus reads and overrides and that drives the front
// end directly (a flop, so no decode glitch reaches it): DLINE and CAL[i] here, TRIM[s] in
// trim_sar and DSKW[i] in dskw_search (this block decodes their writes, trim_wr and trim_sel,
// dskw_wr and dskw_sel, and reads them back). While the trim step runs, trim_sar's search writes
// its trials and its result into TRIM[s]; while the deskew step runs, dskw_search writes its
// trials and its results into DSKW[i] (and a training's entry sets every DSKW[i] to 32); while
// the cal step runs, CAL[i] takes the calibration's trial codes (cal_try) each cycle and its
// results at cal_load. So a time-out or an abort in one of those three steps leaves that step's
// last trial codes in its registers (and at the front end); the other codes keep theirs.
//
// Map (word addresses; RW read-write, R read-only, W write-only, W1C write 1 to clear; reset value
// in brackets):
//   0x00 CTRL      each bit of a write has its own effect (write-only bits are pulses and read 0):
//                     W bit 0 start training, W bit 2 retrain (from the scan, trims kept; bit 0
//                     wins when both are set): each accepted only while not busy; while busy each
//                     is refused, changes nothing and sets ERR bit 0 (nothing else of the write
//                     is refused with it);
//                     RW bit 1 track_en [0]: a CTRL write while not busy sets it from bit 1,
//                     except that an accepted start or retrain turns it off (training turns
//                     tracking off, TRACK turns it on, and it stays on after training); while
//                     busy the sequencer owns it and bit 1 is not used (no flag), an abort too.
//                     So every CTRL write while not busy writes track_en: to keep tracking as it
//                     is, write bit 1 as read (CTRL reads track_en at bit 1);
//                     W bit 3 abort: accepted only while busy (training ends, ERR bit 2; tracking
//                     stays as the training had it: on iff the sequencer had entered TRACK),
//                     ignored while not busy;
//                     bits 4 to 31 are not used
//   0x01 STATUS    R  bit 0 busy, bit 1 done, bit 2 an ERR bit is set, [9:8] trim, [11:10] scan,
//                     [13:12] cal, [15:14] track, [17:16] verify, [19:18] deskew (0 not run,
//                     1 pass, 2 fail, 3 time-out; the deskew step runs between the scan and the
//                     cal and is followed by the scan again: the scan field reads 0 while that
//                     second scan runs, then its result)
//   0x02 CYCLES    R  [23:0] training time in 750 MHz cycles
//   0x03 TRACK_THR RW [11:0] tracking threshold THR [THR_RESET] (taken at the next step)
//   0x04 RECENTRE  W  bit 0 re-centre the word crossing (rx_recentre, one pulse), accepted only
//                     while not busy; while busy refused (no pulse) and ERR bit 0. A write here
//                     touches no other register: tracking (track_en) stays as it is. Reads 0.
//   0x05 SETTLE    RW [7:0] cycles waited after each code change [SETTLE_RESET]
//   0x06 SCAN_WIN  RW [5:0] checked words counted at each scan code, 1..63 (0 acts as 1) [WIN_RESET]
//   0x07 TO_TRIM   RW [19:0] time-out of the trim step, cycles [TO_TRIM_RESET]
//   0x08 TO_SCAN   RW [19:0] [TO_SCAN_RESET]   0x09 TO_CAL RW [19:0] [TO_CAL_RESET]
//   0x0A TO_TRACK  RW [19:0] [TO_TRACK_RESET]
//   0x0B DLINE     RW [6:0] delay-line code [DLINE_RESET]; a write while tracking wins over that
//                     cycle's tracking step (the step is dropped, the written code stands)
//   0x0C EYE       R  [6:0] eye start, [7] the eye is whole (not cut by the code range), [14:8] eye
//                     end, [22:16] trained centre, [31:24] eye length
//   0x0D TRIM_FAIL R  [31:0] per sampler: search out of range
//   0x0E CAL_FAIL  R  [15:0] per bit: calibration failed
//   0x0F ACC       R  [13:0] the tracking accumulator (signed)
//   0x10+s TRIM[s] RW [4:0] sampler s = 2 bit + side (side 0 even, 1 odd) [16]
//   0x30+i CAL[i]  RW [3:0] detector of bit i [8]
//   0x40 ERR       W1C sticky errors: bit 0 a CTRL start or retrain, or a RECENTRE re-centre,
//                     while busy (refused), bit 1 tracking pinned (a step asked beyond code 0 or 127), bit 2
//                     training aborted, bit 3 a code register written while busy (refused), bit 4
//                     the word crossing lost a word or read one before it was written (rx_err).
//                     An event in the cycle of a clear sets its bit again.
//   0x41 CAL_VOTES RW [9:0] qualified decisions a calibration trial counts a bit (0 acts as 1) [CAL_VOTES_RESET]
//   0x42 LOCK      RW [15:0] decisions a lock window (0 acts as 1) [LOCK_WIN_RESET], [19:16] band:
//                     codes the delay code may span in it [LOCK_BAND_RESET] (lock_chk)
//   0x43 VERIFY    RW [15:0] checked words of the VERIFY step (0 acts as 1) [VERIFY_RESET]
//   0x44 TO_VERIFY RW [19:0] time-out of the VERIFY step (from TRACK's lock, the crossing's
//                     re-centre wait included) [TO_VERIFY_RESET]
//   0x45 TO_DSKW   RW [19:0] time-out of the deskew step (its trials; the scan after it has
//                     TO_SCAN's) [TO_DSKW_RESET]
//   0x46 DSKW_FAIL R  [15:0] per bit: deskew out of range (its search hit an end, cR = 63 or
//                     cL = 1; 0 from the deskew step's entry until its end)
//   0x50+i DSKW[i] RW [5:0] read deskew of bit i (its strobe's delay, 0 shortest; the dskw_code
//                     port's [6 i +: 6]) [32]
// Trained codes read back at TRIM[s], DLINE (the register; the centre the scan found in EYE),
// DSKW[i] and CAL[i]; each is overridden by a write while training is not busy.
// Unmapped addresses read 0.
`timescale 1ps/1ps
`default_nettype none

module catrak_regs #(
    parameter logic [11:0] THR_RESET   = 12'd256,  // tracking threshold at reset (see catrak_logic)
    parameter logic [9:0]  CAL_VOTES_RESET = 10'd256, // calibration votes a trial at reset (see catrak_cal)
    // settle cycles at reset: the least that holds with the word FIFO's worst read latency in the
    // loop is 8 (tests/cocotb/tb_latency.py: the scan fails at 7 with no cycle to spare at 8), one
    // more for a pointer crossing that the SDC's 400 ps bound lets land a read cycle later (not
    // simulated: zero-delay Icarus), and one spare
    parameter logic [7:0]  SETTLE_RESET = 8'd10,
    parameter logic [7:0]  WIN_RESET    = 8'd16,   // scan words a code at reset (at most 63)
    parameter logic [19:0] TO_TRIM_RESET  = 20'd2048,   // time-outs at reset, cycles
    parameter logic [19:0] TO_SCAN_RESET  = 20'd16384,
    parameter logic [19:0] TO_CAL_RESET   = 20'd1024,
    parameter logic [19:0] TO_TRACK_RESET = 20'd4096,
    parameter logic [19:0] TO_VERIFY_RESET = 20'd4096,
    parameter logic [19:0] TO_DSKW_RESET  = 20'd1024,   // 6 to 18 trials: 170 to 540 cycles at reset
    parameter logic [15:0] LOCK_WIN_RESET = 16'd8192,   // about 128 cycles of decisions (lock_chk)
    parameter logic [3:0]  LOCK_BAND_RESET = 4'd2,      // the dither at lock spans 1 code at THR 256
    parameter logic [15:0] VERIFY_RESET   = 16'd512,    // words a bit: 8192 bits a bit, 131 072 in all
    parameter logic [6:0]  DLINE_RESET    = 7'd64       // delay-line code at reset
) (
    input  wire              clk,            // 750 MHz
    input  wire              rst,            // synchronous reset, active high
    input  wire              bus_en,
    input  wire              bus_we,
    input  wire  [7:0]       bus_addr,
    input  wire  [31:0]      bus_wdata,
    output logic [31:0]      bus_rdata,
    // from the sequencer and the logic
    input  wire              busy,
    input  wire              done,
    input  wire  [11:0]      status,
    input  wire  [23:0]      cycles,
    input  wire              aborted,        // the sequencer ended on an abort (a pulse)
    input  wire  [6:0]       eye_start,
    input  wire  [7:0]       eye_len,
    input  wire              eye_whole,
    input  wire  [6:0]       centre,
    input  wire  [31:0]      trim_fail,
    input  wire  [15:0]      cal_fail,
    input  wire  [15:0]      dskw_fail,
    input  wire  [13:0]      acc,
    input  wire  [159:0]     trim,           // TRIM[s] (trim_sar's code registers), read back
    input  wire  [95:0]      dskw,           // DSKW[i] (dskw_search's code registers), read back
    input  wire              dline_load,
    input  wire  [6:0]       dline_val,
    input  wire              cal_active,     // the cal step runs: CAL[i] takes cal_try
    input  wire  [63:0]      cal_try,
    input  wire              cal_load,       // the calibration's results: CAL[i] takes cal_val
    input  wire  [63:0]      cal_val,
    input  wire              track_set,
    input  wire              step_up,
    input  wire              step_dn,
    input  wire              rx_err,         // the word crossing lost a word or read one early (a pulse)
    // to the logic and the front end
    output logic             start,          // a pulse
    output logic             retrain,        // a pulse
    output logic             abort,          // a pulse
    output logic             recentre,       // a bus request to re-centre the crossing (a pulse)
    output logic             track_en,
    output logic [11:0]      thr,
    output logic [9:0]       cal_votes,
    output logic [7:0]       settle,
    output logic [7:0]       win,
    output logic [19:0]      to_trim, to_scan, to_cal, to_track, to_verify, to_dskw,
    output logic [15:0]      lock_win,
    output logic [3:0]       lock_band,
    output logic [15:0]      verify_words,
    output logic             trim_wr,        // a bus write of TRIM[trim_sel] (bus_wdata[4:0]; not busy)
    output logic [4:0]       trim_sel,
    output logic             dskw_wr,        // a bus write of DSKW[dskw_sel] (bus_wdata[5:0]; not busy)
    output logic [3:0]       dskw_sel,
    output logic [6:0]       dline,          // DLINE: drives the delay line
    output logic [63:0]      cal             // CAL[i] at [4 i +: 4]: drives the detectors
);
    localparam int NB = 16;                  // DQ bits on the strobe (the map is laid out for 16)
    logic wr, rd;
    logic [6:0] eye_end;
    logic [4:0] err;                         // sticky errors (ERR)
    logic       code_wr, dl_wr, pin, is_trim, is_cal, is_dskw;
    logic       busy_b;                      // busy as the bus sees it (a start pending too)
    logic       ctrl_wr, go;                 // a CTRL write; its start or retrain accepted
    logic       rc_wr;                       // a RECENTRE write asking for a re-centre
    logic [31:0] rdata;                      // the addressed register (registered into bus_rdata)
    assign wr = bus_en && bus_we;
    assign rd = bus_en && !bus_we;
    // start and retrain are the registered pulses of an accepted write: high in the cycle after
    // its edge, before the sequencer's busy
    assign busy_b  = busy || start || retrain;
    assign ctrl_wr = wr && bus_addr == 8'h00;
    assign go      = ctrl_wr && (bus_wdata[0] || bus_wdata[2]) && !busy_b;
    assign rc_wr   = wr && bus_addr == 8'h04 && bus_wdata[0];
    // TRIM[s] at 0x10..0x2F (s = {addr[5], addr[3:0]}), CAL[i] at 0x30..0x3F
    assign is_trim  = (bus_addr[7:6] == 2'b00) && (bus_addr[5] != bus_addr[4]);
    assign is_cal   = (bus_addr[7:4] == 4'h3);
    assign is_dskw  = (bus_addr[7:4] == 4'h5);
    assign dskw_sel = bus_addr[3:0];
    assign dskw_wr  = wr && !busy_b && is_dskw;
    assign trim_sel = {bus_addr[5], bus_addr[3:0]};
    assign trim_wr  = wr && !busy_b && is_trim;
    // a bus write to a code register: trims, DLINE 0x0B, cals, deskews
    assign code_wr = wr && (is_trim || is_cal || is_dskw || bus_addr == 8'h0B);
    assign dl_wr   = wr && !busy_b && bus_addr == 8'h0B;
    // tracking pinned: a step asked beyond an end of the code range
    assign pin     = track_en && !dline_load && !dl_wr
                     && ((step_up && dline == 7'd127) || (step_dn && dline == 7'd0));
    assign eye_end = 7'(eye_start + eye_len[6:0] - 7'd1);
    wire [31:0] acc_rd  = {{18{acc[13]}}, acc};
    // the codes' read-back (a 32:1 of the trims, a 16:1 of the cals)
    wire [4:0]  trim_rd = trim[5*trim_sel +: 5];
    wire [3:0]  cal_rd  = cal[4*bus_addr[3:0] +: 4];
    wire [5:0]  dskw_rd = dskw[6*bus_addr[3:0] +: 6];

    // the read multiplexer: one value an address (the codes through their read-back above)
    always_comb begin
        rdata = '0;
        case (bus_addr)
            8'h00: rdata = {30'd0, track_en, 1'b0};
            8'h01: rdata = {12'd0, status, 5'd0, err != 5'd0, done, busy_b};
            8'h02: rdata = {8'd0, cycles};
            8'h03: rdata = {20'd0, thr};
            8'h05: rdata = {24'd0, settle};
            8'h06: rdata = {24'd0, win};
            8'h07: rdata = {12'd0, to_trim};
            8'h08: rdata = {12'd0, to_scan};
            8'h09: rdata = {12'd0, to_cal};
            8'h0A: rdata = {12'd0, to_track};
            8'h0B: rdata = {25'd0, dline};
            8'h0C: rdata = {eye_len, 1'b0, centre, 1'b0, eye_end, eye_whole, eye_start};
            8'h0D: rdata = trim_fail;
            8'h0E: rdata = {16'd0, cal_fail};
            8'h0F: rdata = acc_rd;
            8'h40: rdata = {27'd0, err};
            8'h41: rdata = {22'd0, cal_votes};
            8'h42: rdata = {12'd0, lock_band, lock_win};
            8'h43: rdata = {16'd0, verify_words};
            8'h44: rdata = {12'd0, to_verify};
            8'h45: rdata = {12'd0, to_dskw};
            8'h46: rdata = {16'd0, dskw_fail};
            default: begin
                if (is_trim)      rdata = {27'd0, trim_rd};
                else if (is_cal)  rdata = {28'd0, cal_rd};
                else if (is_dskw) rdata = {26'd0, dskw_rd};
            end
        endcase
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            start     <= 1'b0;
            retrain   <= 1'b0;
            abort     <= 1'b0;
            recentre  <= 1'b0;
            err       <= '0;
            to_verify <= TO_VERIFY_RESET;
            to_dskw   <= TO_DSKW_RESET;
            lock_win  <= LOCK_WIN_RESET;
            lock_band <= LOCK_BAND_RESET;
            verify_words <= VERIFY_RESET;
            track_en  <= 1'b0;
            thr       <= THR_RESET;
            cal_votes <= CAL_VOTES_RESET;
            settle    <= SETTLE_RESET;
            win       <= WIN_RESET;
            to_trim   <= TO_TRIM_RESET;
            to_scan   <= TO_SCAN_RESET;
            to_cal    <= TO_CAL_RESET;
            to_track  <= TO_TRACK_RESET;
            dline     <= DLINE_RESET;
            for (int i = 0; i < NB; i++) cal[4*i +: 4] <= 4'd8;
            bus_rdata <= '0;
        end else begin
            // CTRL: each bit on its own (the map); busy_b, so a write in the cycle after an
            // accepted start sees it busy
            start    <= ctrl_wr && bus_wdata[0] && !busy_b;
            retrain  <= ctrl_wr && bus_wdata[2] && !bus_wdata[0] && !busy_b;
            recentre <= rc_wr && !busy_b;
            abort    <= ctrl_wr && bus_wdata[3] && busy_b;
            // sticky errors: write 1 to clear; an event in the same cycle sets its bit again
            err <= (wr && bus_addr == 8'h40) ? (err & ~bus_wdata[4:0]) : err;
            if ((ctrl_wr && (bus_wdata[0] || bus_wdata[2]) || rc_wr) && busy_b) err[0] <= 1'b1;
            if (pin) err[1] <= 1'b1;
            if (aborted) err[2] <= 1'b1;
            if (code_wr && busy_b) err[3] <= 1'b1;
            if (rx_err) err[4] <= 1'b1;
            // tracking: the sequencer turns it on at TRACK's entry (so after an abort it is on
            // iff the sequencer had entered TRACK); a CTRL write while not busy sets it, off
            // with an accepted start
            if (track_set) track_en <= 1'b1;
            if (ctrl_wr && !busy_b) track_en <= bus_wdata[1] && !go;
            // configuration
            if (wr) begin
                case (bus_addr)
                    8'h03: thr      <= bus_wdata[11:0];
                    8'h41: cal_votes <= bus_wdata[9:0];
                    8'h05: settle   <= bus_wdata[7:0];
                    8'h06: win      <= {2'b00, bus_wdata[5:0]};
                    8'h07: to_trim  <= bus_wdata[19:0];
                    8'h08: to_scan  <= bus_wdata[19:0];
                    8'h09: to_cal   <= bus_wdata[19:0];
                    8'h0A: to_track <= bus_wdata[19:0];
                    8'h42: begin
                        lock_win  <= bus_wdata[15:0];
                        lock_band <= bus_wdata[19:16];
                    end
                    8'h43: verify_words <= bus_wdata[15:0];
                    8'h44: to_verify <= bus_wdata[19:0];
                    8'h45: to_dskw   <= bus_wdata[19:0];
                    default: ;
                endcase
            end
            // the cal codes: the calibration's results, else its trials while it runs, else a
            // bus write (not busy)
            for (int i = 0; i < NB; i++) begin
                if (cal_load) cal[4*i +: 4] <= cal_val[4*i +: 4];
                else if (cal_active) cal[4*i +: 4] <= cal_try[4*i +: 4];
                else if (wr && !busy_b && is_cal && bus_addr[3:0] == 4'(i)) cal[4*i +: 4] <= bus_wdata[3:0];
            end
            // the delay-line code: the sequencer's load, else a bus write (not busy), else a
            // tracking step; a write in a step's cycle is not lost (the step, measured at the
            // code the write replaces, is dropped)
            if (dline_load) dline <= dline_val;
            else if (dl_wr) dline <= bus_wdata[6:0];
            else if (track_en && step_up && dline != 7'd127) dline <= dline + 7'd1;
            else if (track_en && step_dn && dline != 7'd0) dline <= dline - 7'd1;
            // reads: the addressed register on the next cycle, 0 without a read
            bus_rdata <= rd ? rdata : 32'd0;
        end
    end
endmodule

`default_nettype wire
