// catrak_logic -- the slice's logic at 750 MHz: sixteen DQ bits on one strobe, each with an even
// and an odd sampler and one detector.
//
//            rx_word[16 b +: 16], rx_up[8 b +: 8], rx_valid (b = 0..15)
//                 |
//            [input registers]
//          +------+--------------------------+--------------------------+
//          |                                 |                          |
//   trim_sar: 32 TRIM registers, one   16 x prbs7_chk16          16 x pd_vote8 -> [reg] -> sum of
//   search controller (even: word[2k], (a flag per word)           votes, qualified count
//   odd: word[2k+1], 8 decisions             |                          |   |      |
//   a cycle each)                       eye_scan (common eye)           |   |      +--> lock_chk
//          |                                 |                          |   |      |    (band, balance)
//          |                            catrak_cal (cal by search) <----'   track_acc (step up/down)
//          |                            dskw_search: 16 DSKW registers, the per-bit deskew searches
//          |                                 |  (per-bit PRBS flags, trials in parallel)
//          |                                 |                          |
//          +- train_seq (trim -> scan -> deskew -> scan -> cal -> track -> verify; time-outs,
//          |             retrain, abort) ---------------------------------------------------+
//          |                                 |
//          |           catrak_regs (bus; DLINE and CAL registers, configuration, status; TRIM's
//          |                                 |  and DSKW's writes and read-back)
//        trim[5 s +: 5] (s = 2 b + side), dline[6:0], cal[4 b +: 4], dskw_code[6 b +: 6], zero_in,
//        busy, done, track_on
//
// Inputs: rx_word is each bit's 16-bit word from rx_last2to1 (word[0] oldest; word[2k] the even
// sampler's, word[2k+1] the odd sampler's). rx_up is each detector's `up`, deserialised like the odd
// sampler's data: eight up bits a cycle per DQ bit, up[k] aligned with the pair (word[2k],
// word[2k+1]) that qualifies it. rx_valid: the words (and up bits) hold new data this cycle.
// Vote convention: with e = word[2k] != o = word[2k+1], vote +1 (raise the code) iff up[k] == o.
//
// Tracking threshold's reset value THR = 256. About 64 qualified decisions arrive a cycle (half
// of the 128 detector pairs carry an edge in PRBS7), and a new code reaches the delay line 8
// cycles after the votes that made it in this module's own benches (input register, three vote
// registers, the step and code registers: 6; the delay line, the demux and the word register: 2,
// the plant's latency in tests/cocotb/plant.py), and 12 at worst in catrak_top: there the words
// come through catrak_crossing's word FIFO. From a read point just re-centred it gives a word 2.0
// to 2.96 read cycles after its write (tb_xfifo.py in Icarus; the write is 1000 ps after
// rx_last2to1 presents it), 2 or 3 whole cycles after the edge that would take it without the
// FIFO (10 or 11 in all). The read point then counts on its own, and the strobe's drift moves the
// words' age with it. A word presented at F is written at F + 1000 ps and read at the edge R with
// R - F = age + 1000 ps; without the FIFO the first edge after F, F + d (0 < d <= T, T = 1333 ps),
// would take it: (age + 1000 ps - d) / T whole cycles later. A forward drift (the strobe's words
// earlier) after the re-centre adds to the age, and from an age of up to 3 T a drift of more than
// 333 ps (4 T - 1000 ps - 3 T) brings some phases (a small d) to 4 whole cycles: 12 in all, inside
// the 551 ps that the design's own drift adds up to at ss (catrak_crossing's header). In Icarus
// (tb_cross.py, read_latency_under_drift, 24 clk phases) 2 or 3 at no drift and 4 at 8 of the 24
// at +800 ps; an ad hoc run of the same gave 4 at 1, 4 and 12 of 24 at +400, +600 and +1000 ps.
// That is the bound while no word is lost: a word older than 4 T at its read has been written
// over (rx_err), and (4 T + 1000 ps - d) / T < 5, so no read point that loses none gives a fifth
// cycle. Each training
// re-centres at its entry (train_seq) and again before VERIFY, so its trim, scan and calibration
// count words at 10 or 11 (but for the drift within the training's 11.7 us); tracking in TRACK
// and from VERIFY on runs at up to 12, and the model's track_ramp takes 12 (model/assumed.py,
// loop_latency_cycles). The SDC's 400 ps bound on the pointer's crossing, which Icarus does not
// model, moves a read point's start age by up to 400 ps: the age reaches the 4 T of a lost word
// sooner, and the count stays at 12. The loop is bang-bang, so its dither grows with the codes it
// can take in that latency (64 / THR a cycle): THR = 64 dithers over +-4 codes at lock, THR = 256
// over 1 code. Its slew, 64 / THR codes a cycle at most (0.25 at 256), is still about ten times what the
// specification's ramp (5 % in 1 us) asks of it. Run with the model's tracking twin
// (model.tracking, latency 7, before the vote sums' third register) on the synthetic typical fit,
// seed 1, the ramp's worst sampling error over the sixteen bits was 0.119 UI at THR 64, 0.070 at
// 128, 0.065 at 256, 0.068 at 512, 0.076 at 1024; the code at lock spread over 63..72 at THR 64,
// 67..68 at 256. At THR 256 on the same fit and seed with the model's own trained codes
// (model.tracking.ramp_run, falling and rising ramp), the worst error was 0.080 UI at latency
// 8, 0.085 at 10, 0.090 at 11 and 0.085 at 12 (the worst of two ramps of one seed: it does not
// grow steadily with the latency); on the synthetic ss and ff fits 0.109 and 0.089 UI at 11,
// 0.115 and 0.090 at 12. It is a register.
//
// Training steps and their counts (registers, catrak_regs): the trim search (N = 64 decisions a
// trial, as catrak/trimsearch.py), the eye scan (SCAN_WIN words a code), the per-bit deskew
// (6 to 18 trials of SCAN_WIN words, every bit's DSKW code at once; then the eye scan again), the
// calibration by search
// at the centre (CAL_VOTES = 256 qualified decisions a trial a bit: the + share's noise is then
// 0.5 / 16 = 0.031, a quarter of the share's change over one cal step at tt), TRACK until a lock
// (LOCK: 8192 decisions, about 128 cycles, within a band of 2 codes and votes balanced to 1/8),
// VERIFY (512 words of each bit, 131 072 bits, with tracking on). About 8 800 cycles (11.7 us)
// at the reset values on the stored fits (4 856 on the synthetic typical fit before the deskew
// step and its second scan), of which the two scans take 3 300 each and the deskew's trials
// about 360.
//
// Timing by construction at 750 MHz (1.333 ns) at the kit's slow corner: one carry chain at most
// between flops, none wider than the lock window's 18-bit vote sum (a 9-bit value into it); the
// wide counters are split (the time-out in two 10-bit halves, the training time in two 12-bit
// halves with a registered carry), the vote sums are a register every two adder levels, the tracking compare is folded into
// the sum (track_acc), the lock check and the calibration register their compares.
// Estimate (scripts/logic_estimate.sh: yosys and the flow's abc script against the kit's asap7 RVT
// SS library, 0.63 V / 100 C; OpenSTA with a 5 % derate, ideal clock, no wires or placement):
// 14 888 generic cells after yosys's synth, 17 639 mapped cells (with abc's buffers), 2 412 flops;
// worst setup slack +521 ps (a 790 ps path). Before the one store a code (each trim in its search,
// its register and an output flop; the checkers' popcounts), the calibration's shared end rules
// (catrak_cal) and the input registers without reset it was 22 218 generic cells, 27 226 mapped,
// 3 418 flops, worst path 807 ps (a PRBS checker's popcount; a rerun of that design gave 22 198,
// 27 051, 3 418 and 813 ps: abc's mapping moves by about 1 %). By block (yosys synth -top
// catrak_top, hierarchy kept; generic cells, before in brackets): catrak_cal 4 362 (8 299),
// trim_sar 2 562 for the 32 samplers (32 x 105 = 3 360), catrak_regs 1 810 (2 767), this module's
// own 1 419 with 603 flops (1 959 with 827), 16 x prbs7_chk16 1 040 (1 776), train_seq 926 (964),
// lock_chk 550 (633), eye_scan 135 (199); 16 x pd_vote8 1 584 and track_acc 378 as before. The
// crossing (catrak_crossing, outside this module: word_fifo 4 350, its memory without reset) comes
// on top: catrak_top 20 018 generic cells (27 181 before). Before this design (the calibration from
// the scan) a scratch flow run outside the project gave -1.136 ns at ss with the same derate, placed
// and routed; the flow's own figures are the flow bench's.
//
// Ports: rx_word, rx_up, rx_valid and the code outputs as before; and the word crossing's two:
// rx_err in (a one-cycle pulse on clk: the crossing lost a word or read one before it was
// written; sticky in ERR bit 4) and rx_recentre out (a one-cycle pulse on clk asking the crossing
// to re-centre its read pointer: once at VERIFY's entry, train_seq, or by a RECENTRE write (0x04
// bit 0) while not busy; 0 from reset). Each code leaves from the one
// register that holds it (TRIM[s] in trim_sar, CAL[i] and DLINE in catrak_regs), so a bus write
// reaches the port at the write's own edge, and a search's trial codes (the trim search's, the
// calibration's) are in the registers while its step runs.
`timescale 1ps/1ps
`default_nettype none

module catrak_logic #(
    parameter int          N            = 64,         // trim decisions a trial (64, as catrak/trimsearch.py)
    parameter logic [11:0] THR_RESET    = 12'd256     // tracking threshold at reset (see above)
) (
    input  wire          clk,            // 750 MHz
    input  wire          rst,            // synchronous reset, active high
    input  wire          bus_en,         // register bus: access this cycle
    input  wire          bus_we,         // write (else read: data on the next cycle)
    input  wire  [7:0]   bus_addr,
    input  wire  [31:0]  bus_wdata,
    output wire  [31:0]  bus_rdata,
    input  wire  [255:0] rx_word,        // bit b's word at [16 b +: 16]
    input  wire  [127:0] rx_up,          // bit b's up at [8 b +: 8]
    input  wire          rx_valid,
    input  wire          rx_err,         // the word crossing lost a word or read one early (a clk pulse)
    output wire          rx_recentre,    // re-centre the crossing's read pointer (a clk pulse)
    output wire  [159:0] trim,           // sampler s = 2 b + side at [5 s +: 5] (TRIM[s], a flop each)
    output wire  [6:0]   dline,          // delay-line code
    output wire  [63:0]  cal,            // detector of bit b at [4 b +: 4] (CAL[b], a flop each)
    output wire  [95:0]  dskw_code,      // bit b's read deskew at [6 b +: 6] (DSKW[b], a flop each)
    output logic         zero_in,        // front end: short rx_amp's inputs to vref (trim step; a flop)
    output wire          busy,           // training running
    output wire          done,           // training finished (see STATUS for the results)
    output wire          track_on        // tracking on
);
    localparam int NB = 16;

    // ---------------- input registers ----------------
    // The words' one register stage on clk (the crossing's FIFO gives its read data unregistered,
    // rtl/word_fifo.sv): the first of this module's 6 cycles of the tracking loop (the header's
    // count). v_q is reset; w_q and up_q take no reset: every use of them is qualified by v_q (the
    // checkers' valid, the vote registers' gate, the trim search's count through the sequencer's
    // word_valid), and they copy the inputs on every edge, so they are known one clk edge into the
    // reset (catrak_crossing's words are 0 while its FIFO holds none).
    logic [255:0] w_q;
    logic [127:0] up_q;
    logic         v_q;
    always_ff @(posedge clk) begin
        w_q  <= rx_word;
        up_q <= rx_up;
        if (rst) v_q <= 1'b0;
        else     v_q <= rx_valid;
    end

    // ---------------- registers ----------------
    wire        start, retrain, abort, track_en;
    wire [11:0] thr;
    wire [9:0]  cal_votes;
    wire [7:0]  settle, win;
    wire [19:0] to_trim, to_scan, to_cal, to_track, to_verify, to_dskw;
    wire [15:0] lock_win, verify_words;
    wire [3:0]  lock_band;
    wire        trim_wr;
    wire [4:0]  trim_sel;
    wire        dskw_wr;
    wire [3:0]  dskw_sel;

    // ---------------- sequencer wires ----------------
    wire sar_start, sar_count, sar_decide, zero_in_c;
    wire scan_clear, scan_count, scan_code_end, scan_close;
    wire [6:0] dline_val, centre;
    wire dline_load, cal_start, cal_active, cal_load, track_set;
    wire [11:0] status;
    wire dskw_init, dskw_start, dskw_count, dskw_decide, dskw_combine, dskw_turn, dskw_last;
    wire dskw_active, dskw_done, dskw_fail_any;
    wire [NB-1:0] dskw_fail;
    wire [23:0] cycles;
    wire lock_clear, track_step, locked, aborted;
    wire seq_recentre, bus_recentre;

    // ---------------- trim codes and their search ----------------
    // the 32 TRIM registers (they drive the samplers) and one search controller for all
    wire [31:0]  sar_fail;
    wire         sar_done;
    wire [255:0] sar_dec;                    // sampler s = 2 b + side: word[16 b + 2 k + side], k = 0..7
    genvar g;
    generate
        for (g = 0; g < 2*NB; g++) begin : g_dec
            for (genvar k = 0; k < 8; k++) begin : g_k
                assign sar_dec[8*g + k] = w_q[16*(g/2) + 2*k + (g%2)];
            end
        end
    endgenerate
    trim_sar #(.N(N), .NS(2*NB)) u_sar (
        .clk(clk), .rst(rst), .start(sar_start), .count(sar_count), .dec(sar_dec),
        .decide(sar_decide), .wr(trim_wr), .wr_sel(trim_sel), .wr_data(bus_wdata[4:0]),
        .trim(trim), .fail(sar_fail), .done(sar_done));

    // ---------------- checkers and votes ----------------
    wire [NB-1:0]   err;                 // per bit: the checked word failed (prbs7_chk16)
    wire [NB-1:0]   err_valid;
    wire [5*NB-1:0] vsum_c;
    wire [4*NB-1:0] nq_c;
    logic [5*NB-1:0] vsum_q;
    logic [4*NB-1:0] nqb_q;
    logic signed [8:0] vtot_q;
    logic [7:0]  nq_q;
    logic        vv_q;
    generate
        for (g = 0; g < NB; g++) begin : g_bit
            prbs7_chk16 u_chk (
                .clk(clk), .rst(rst), .valid(v_q), .word(w_q[16*g +: 16]),
                .err(err[g]), .err_valid(err_valid[g]));
            pd_vote8 u_vote (
                .word(w_q[16*g +: 16]), .up(up_q[8*g +: 8]),
                .sum(vsum_c[5*g +: 5]), .nq(nq_c[4*g +: 4]));
        end
    endgenerate

    // per-bit sums registered (vsum_q, nqb_q); then the sixteen summed in a balanced tree of two
    // adder levels a register stage: groups of four registered (v4_q, q4_q), then the four
    // registered again (vtot_q, nq_q): the tracking accumulator's and the lock check's votes.
    // (One stage of four levels, 5 to 9 bits, missed 750 MHz at ss by 0.15 ns in a flow run.)
    logic        v_q2, v_q3;
    logic signed [6:0] v4_c [4];
    logic [5:0]        q4_c [4];
    logic signed [6:0] v4_q [4];
    logic [5:0]        q4_q [4];
    always_comb begin
        for (int g4 = 0; g4 < 4; g4++) begin
            v4_c[g4] = (7'($signed(vsum_q[5*(4*g4)     +: 5])) + 7'($signed(vsum_q[5*(4*g4 + 1) +: 5])))
                     + (7'($signed(vsum_q[5*(4*g4 + 2) +: 5])) + 7'($signed(vsum_q[5*(4*g4 + 3) +: 5])));
            q4_c[g4] = (6'(nqb_q[4*(4*g4)     +: 4]) + 6'(nqb_q[4*(4*g4 + 1) +: 4]))
                     + (6'(nqb_q[4*(4*g4 + 2) +: 4]) + 6'(nqb_q[4*(4*g4 + 3) +: 4]));
        end
    end
    always_ff @(posedge clk) begin
        if (rst) begin
            vsum_q <= '0;
            nqb_q  <= '0;
            vtot_q <= '0;
            nq_q   <= '0;
            vv_q   <= 1'b0;
            v_q2   <= 1'b0;
            v_q3   <= 1'b0;
            for (int g4 = 0; g4 < 4; g4++) begin
                v4_q[g4] <= '0;
                q4_q[g4] <= '0;
            end
        end else begin
            vsum_q <= v_q ? vsum_c : '0;
            nqb_q  <= v_q ? nq_c : '0;
            v_q2   <= v_q;
            for (int g4 = 0; g4 < 4; g4++) begin
                v4_q[g4] <= v_q2 ? v4_c[g4] : 7'sd0;
                q4_q[g4] <= v_q2 ? q4_c[g4] : 6'd0;
            end
            v_q3   <= v_q2;
            vtot_q <= v_q3 ? (9'(v4_q[0]) + 9'(v4_q[1])) + (9'(v4_q[2]) + 9'(v4_q[3])) : 9'sd0;
            nq_q   <= v_q3 ? (8'(q4_q[0]) + 8'(q4_q[1])) + (8'(q4_q[2]) + 8'(q4_q[3])) : 8'd0;
            vv_q   <= v_q3;
        end
    end

    // ---------------- eye scan and calibration ----------------
    wire [6:0]  best_start, best_end;
    wire [7:0]  best_len;
    wire        best_whole;
    wire [4*NB-1:0] cal_try, cal_new;
    wire [NB-1:0]   cal_fail;
    wire cal_done;

    eye_scan #(.NB(NB)) u_scan (
        .clk(clk), .rst(rst), .clear(scan_clear), .count(scan_count), .err(err),
        .code_end(scan_code_end), .code(dline_val), .close(scan_close),
        .best_start(best_start), .best_len(best_len), .best_end(best_end),
        .best_whole(best_whole));

    // the per-bit deskew: its searches count the same checked words as the scan (err, valid)
    dskw_search #(.NB(NB)) u_dskw (
        .clk(clk), .rst(rst), .init(dskw_init), .start(dskw_start), .count(dskw_count),
        .err(err), .decide(dskw_decide), .combine(dskw_combine), .active(dskw_active),
        .wr(dskw_wr), .wr_sel(dskw_sel), .wr_data(bus_wdata[5:0]), .dskw(dskw_code),
        .fail(dskw_fail), .fail_any(dskw_fail_any), .turn(dskw_turn), .last(dskw_last),
        .done(dskw_done));

    catrak_cal #(.NB(NB)) u_cal (
        .clk(clk), .rst(rst), .start(cal_start), .en(cal_active), .settle(settle),
        .nvotes(cal_votes), .vsum(vsum_q), .nq(nqb_q), .cal_try(cal_try), .cal_out(cal_new),
        .cal_fail(cal_fail), .done(cal_done));

    // ---------------- tracking ----------------
    wire step_up, step_dn;
    wire signed [13:0] acc;
    track_acc u_track (
        .clk(clk), .rst(rst), .en(track_en), .vote_valid(vv_q), .vote_sum(vtot_q), .thr(thr),
        .step_up(step_up), .step_dn(step_dn), .acc(acc));

    // any bit's checked word had an error, registered with its valid: the VERIFY step's (a word
    // on rx_word before edge n is judged at edge n + 3: input register, checker, this register)
    logic chk_err, chk_err_valid;
    always_ff @(posedge clk) begin
        if (rst) begin
            chk_err       <= 1'b0;
            chk_err_valid <= 1'b0;
        end else begin
            chk_err       <= |(err_valid & err);
            chk_err_valid <= err_valid[0];
        end
    end

    // ---------------- sequencer ----------------
    train_seq #(.N(N)) u_seq (
        .clk(clk), .rst(rst), .start(start), .retrain(retrain), .abort(abort), .settle(settle),
        .win(win), .to_trim(to_trim), .to_scan(to_scan), .to_cal(to_cal), .to_track(to_track),
        .to_verify(to_verify), .to_dskw(to_dskw), .verify_words(verify_words),
        .word_valid(v_q), .chk_valid(err_valid[0]), .chk_err(chk_err),
        .chk_err_valid(chk_err_valid), .locked(locked),
        .sar_done(sar_done), .sar_fail(|sar_fail), .eye_len(best_len), .eye_start(best_start),
        .eye_end(best_end),
        .cal_done(cal_done), .cal_fail(|cal_fail),
        .dskw_turn(dskw_turn), .dskw_last(dskw_last), .dskw_fail(dskw_fail_any), .dskw_done(dskw_done),
        .dskw_init(dskw_init), .dskw_start(dskw_start), .dskw_count(dskw_count),
        .dskw_decide(dskw_decide), .dskw_combine(dskw_combine), .dskw_active(dskw_active),
        .zero_in(zero_in_c), .sar_start(sar_start), .sar_count(sar_count),
        .sar_decide(sar_decide), .scan_clear(scan_clear), .scan_count(scan_count),
        .scan_code_end(scan_code_end), .scan_close(scan_close), .dline_val(dline_val),
        .dline_load(dline_load), .cal_start(cal_start), .cal_load(cal_load),
        .cal_active(cal_active), .track_set(track_set), .lock_clear(lock_clear),
        .track_step(track_step), .aborted(aborted), .recentre(seq_recentre), .busy(busy), .done(done), .centre(centre),
        .status(status), .cycles(cycles));

    // the TRACK step's lock check, on the same registered vote sums as the accumulator
    lock_chk u_lock (
        .clk(clk), .rst(rst), .clear(lock_clear), .en(track_step), .vote_sum(vv_q ? vtot_q : 9'sd0),
        .nq(vv_q ? nq_q : 8'd0), .code(dline), .win(lock_win), .band(lock_band), .locked(locked));

    catrak_regs #(.THR_RESET(THR_RESET)) u_regs (
        .clk(clk), .rst(rst), .bus_en(bus_en), .bus_we(bus_we), .bus_addr(bus_addr),
        .bus_wdata(bus_wdata), .bus_rdata(bus_rdata), .busy(busy), .done(done), .status(status),
        .cycles(cycles), .aborted(aborted), .eye_start(best_start), .eye_len(best_len), .eye_whole(best_whole),
        .centre(centre),
        .trim_fail(sar_fail), .cal_fail(cal_fail), .dskw_fail(dskw_fail), .acc(acc),
        .trim(trim), .dskw(dskw_code), .dline_load(dline_load), .dline_val(dline_val), .cal_active(cal_active),
        .cal_try(cal_try), .cal_load(cal_load), .cal_val(cal_new), .track_set(track_set), .step_up(step_up),
        .step_dn(step_dn), .rx_err(rx_err), .start(start), .retrain(retrain), .abort(abort), .recentre(bus_recentre), .track_en(track_en), .thr(thr), .cal_votes(cal_votes),
        .settle(settle), .win(win), .to_trim(to_trim), .to_scan(to_scan), .to_cal(to_cal),
        .to_track(to_track), .to_verify(to_verify), .to_dskw(to_dskw), .lock_win(lock_win),
        .lock_band(lock_band), .verify_words(verify_words), .trim_wr(trim_wr),
        .trim_sel(trim_sel), .dskw_wr(dskw_wr), .dskw_sel(dskw_sel), .dline(dline),
        .cal(cal));

    // zero_in leaves from a flop (no decode glitch reaches the front end); the trim and cal codes
    // leave from their registers (trim_sar's TRIM, catrak_regs' CAL), which are flops too
    always_ff @(posedge clk) begin
        if (rst) zero_in <= 1'b0;
        else     zero_in <= zero_in_c;
    end
    assign track_on = track_en;
    // the crossing's re-centre: the sequencer's (VERIFY's entry, busy) or the bus's (a RECENTRE
    // write, not busy); two flops that never pulse within a cycle of each other
    assign rx_recentre = seq_recentre || bus_recentre;
endmodule

`default_nettype wire
