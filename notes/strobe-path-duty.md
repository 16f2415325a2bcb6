# The strobe path's duty error: rx_dqs_spine's root inverter (tried, not kept)

**What.** Since the strobe reaches the bit through rx_dqs_spine and rx_dskw, the bit's sampler clock
cki had a duty error (cki high time less half the 166.67 ps period, the characterisation's
`strobe.cki_duty_err_ps`) of +2.76 / +4.89 / +2.14 ps at tt / ss / ff and +13.4 ps at ss with doubled
wires (`python3 -m catrak.characterise --corner C [--wirescale 2] --parts timing`, cells of 7e8226e),
against +0.89 / -0.58 ps at tt / ss with the earlier path (rx_dline -> dqs_dist, 30 fF on dqs_i).

**Where it came from.** The characterisation's strobe deck (strobe_v0: quiet neighbours, deskew code
32, as the timing part writes it) with the path's inner nodes written out as well, read from 1300 ps
on: each node's high time (rising mid-swing to the next falling mid-swing, vdd/2) less half the
period, in dqs_i's sense (an inverted node's low time), ps. "ss wl2": the same deck with the header's
wirescale at 2.

    node                       tt            ss            ff          ss wl2
                          before after  before after  before after  before after
    dqs_clk (rx_dline in)   0.72  0.72    2.56  2.52    0.13  0.13    3.09  3.38
    dqs_i (the root)        1.32  1.25    2.44  2.31    0.58  0.51    4.07  3.98
    R out (ilt0)            1.28 -0.83    4.44  0.51    0.27 -1.02   10.22  3.16
    Da, Db in (ilta, iltb)  1.66 -0.54    4.84  0.86    0.60 -0.82   12.31  3.82
    Da out (ild20)          1.36 -1.32    5.31  0.47    0.13 -1.56   14.20  3.27
    bit 3's tap (ti3)       1.35 -1.32    5.30  0.47    0.13 -1.56   14.19  3.26
    rx_dskw d0              1.06 -1.69    4.73 -0.22   -0.05 -1.79   12.89  1.89
    d1                      0.85 -1.92    4.20 -0.78   -0.20 -1.94   12.50  1.43
    d2                      0.91 -1.86    4.45 -0.51   -0.17 -1.91   12.68  1.66
    d3                      0.78 -1.99    4.10 -0.89   -0.27 -2.00   12.41  1.34
    d4                      0.91 -1.86    4.40 -0.55   -0.15 -1.89   12.75  1.67
    oi                      2.27 -0.50    5.64  0.64    1.21 -0.53   14.30  3.18
    dqs_dist ai             1.90 -0.87    4.44 -0.52    1.21 -0.53   12.70  1.58
    cki                     2.76 -0.01    4.89 -0.11    2.14  0.40   13.41  2.27
    dqs_i -> cki (ps)       82.9  84.1   116.4 118.6    62.2  63.0   150.4 155.8

Before (R 14n/17p), the root inverter R added +2.00 ps at ss (-0.03 at tt, -0.31 at ff) and +6.2
ps at ss with doubled wires, and the trunk's RC to the drivers' inputs +0.4 (+2.1) ps: R drives the
path's slowest edge (80 um of trunk and branches and two drivers' gates, about 19 fF at tt), so its
pull-up being weaker than its pull-down at ss shows as high time, the more so the heavier the wire.
The rest of the path nearly cancels: A1..A4 of rx_dskw alternate within -0.5..+0.3 ps, B (2n/3p into
dqs_dist) adds +1.2 to +1.5 ps and dqs_dist's A1 takes -0.4 to -1.6 ps of it back. The strobe arrives
at rx_dline with its own +0.1 to +3.4 ps (dqs_clk: dqs_buf and the TX), and rx_dline (dqs_i less
dqs_clk) now adds +0.6 / -0.1 / +0.5 ps at tt / ss / ff, against +0.1..+0.5 / -1.5..-1.3 /
+0.6..+0.9 ps with its design load of 30 fF (its header): it drives the spine's 3.6 fF. The
deskew's code hardly moves it: at ss cki's duty error was +4.914 ps at code 33 against +4.886 at 32.

**The fix tried.** R's N:P from 14n/17p to 13n/19p (P:N 1.46 against 1.21; 32 fins a half against 31, all four
R of the cell alike, no device added). R now shortens the high time by 2.1 / 1.8 / 1.5 ps at tt / ss / ff
(0.8 ps at ss with doubled wires), which takes out the strobe's own duty error with the rest of the
path's. A scratch step 12n/19p
went past (cki -1.37 ps at tt, -2.37 ps at ss): cki's duty error moves about 4 ps at tt and 7 ps at
ss from 14n/17p to 12n/19p, in the ratio that the strobe's own error grows from tt to ss, which is
why one stage's N:P meets tt, ss and ff at once. With doubled wires 13n/19p leaves +2.27 ps
(scratch deck) against +13.4: a larger P would lower it but take ss below -1 ps.

**Codes.** cki's duty error by deskew code (the same scratch deck, R 13n/19p): at ss -0.113,
-0.062, -0.097, -0.054, -0.106, -0.065, -0.098, -0.057, -0.105 ps at codes 28 ... 36; at tt -0.015,
+0.002, -0.006, -0.004, -0.005 ps at codes 28, 31, 32, 33, 36. An odd code (bit0's unit on d4 only)
lengthens the high time by about 0.04 ps at ss; before, at ss, +4.946 / +4.956 / +4.886 / +4.914 ps
at codes 28 / 31 / 32 / 33.

**After** (R 13n/19p; cki's duty error by `python3 -m catrak.characterise --corner C [--wirescale 2]
--parts timing`): -0.01 / -0.11 / +0.40 ps at tt / ss / ff, +2.27 ps at ss with doubled wires. The
distribution's design bench (`python3 -m catrak.spine --corner C [--wirescale 2] --topology c
[--vdd-delta-mv +20 | -20]`, three runs a corner, as in the cell's header): spread 0.56 / 0.74 /
0.42 / 1.29 ps at tt / ss / ff / ss with doubled wires (0.56 / 0.74 / 0.42 / 1.26 with 14n/17p),
dqs_i to cki 52.0-52.6 / 78.3-79.1 / 35.5-35.9 / 112.0-113.3 ps (1.3 / 2.3 / 0.8 / 5.6 ps longer),
0.048 / 0.070 / 0.030 / 0.106 ps/mV (0.048 / 0.070 / 0.030 / 0.088), 98.6 / 95.6 / 102.4 / 138.6
fJ a strobe cycle, dqs_i's input capacitance 3.72 / 3.19 / 4.45 / 2.97 fF (+0.1 fF).

**The row.** The stretch row timing_margin_1e12 (model.timing_margin_ui, at least 0.25 UI) had
fallen to 0.201 UI at ss with the +4.89 ps duty error (the whole .ci/run of f2fc421). With R 13n/19p
and the strobe between its grounded shields (bench/ch_line3mm.sp, Strobe shields) the whole
.ci/run of 88a2bda (SIGNOFF PASS) gave 0.734 / 0.533 / 0.854 UI at tt / ss / ff: at ss the duty
term 0.11 ps (4.89), the model's lock error 1.00 ps (4.66) and the strobe's crosstalk term 0 (16.16
ps p-p with two switching neighbours in the release run). The two changes' shares were not
separated by a run: the duty error's own term and twice the lock error's change are about 11 ps
(0.13 UI), the crosstalk term's removal the rest.

**Not kept.** In that run the rstfan bench at ss with doubled wires (the stretch row
rstfan_wl2_release) gave no figure: bits 14 and 15 left reset one ckib edge after the other
fourteen, and the analysis stopped (no clke rise after bit 15's release within the 1.4 ns run).
A copy of its deck with the synchronisers' inner nodes written out showed why: the request's fall at
the far taps is slow (rq14 from 0.57 to 0.14 V over 80 ps, through vdd/2 at 625 ps, 46 ps before
the ckib falling edge that should take it), and it reached s1's master only at that edge (mq14 and
mq1 fell at 684 ps, with ckn's rise), so bits 1 and 14, mirror images within 0.3 ps, resolved
opposite ways. rx_rstfan's request drivers doubled (A 6 fins, B 24 fins a spine; the rstfan bench by
hand at tt, ss and ff) put the request at setup 61.95 ps and hold 74.49 ps there, every bit on
one edge, but then all sixteen even dividers first moved on their second edge after the release
(32 failed checks): their recovery was 38.10 ps, against 54.20 ps with R 14n/17p in the run of
f2fc421 (at tt / ss / ff 66.34 / 57.69 / 70.89 ps against 69.36 / 63.19 / 72.81). Cause: the
rstfan bench's bits have no rx_dskw and its strobe comes from an ideal 50 % source behind rx_dline's
output stage (no TX, no dqs_buf), so R 13n/19p, sized to cancel the whole lane path's duty error,
over-corrects there: cki's high time is shorter, and the even divider's window from rst's release
(after a ckib falling edge) to its own edge shrinks with it. In the lane, whose bit has its rx_dskw
and the real strobe, rst_even_recovery was 55.1 ps at ss with doubled wires (62.0 at ss) with 0
errors. Neither the sixteen bits' release on the real path nor a bench with it was run, so R went
back to 14n/17p (cells/rx_dqs_spine.sp) and rx_rstfan's drivers to 3 and 12 fins.

**Found beside it.** rx_rstfan's ckr is a replica of dqs_dist's ckib path fed from tap 7, with no
rx_dskw, while every bit's ckib now comes through its rx_dskw: in the design the request reaches
each bit earlier against its ckib than the rstfan bench shows, by the deskew's delay at its code
(at code 32 about 32 / 40 / 27 / 43 ps at tt / ss / ff / ss with doubled wires: the
characterisation's cki_minus_dqs_i less the distribution bench's cki, rows c of its header), and
each bit's trained code moves it further (up to about half the deskew's range, 9 to 24 ps). At ff
the bench's request hold is 32.46 ps, so on the real path it is about 5 ps at code 32 and negative
towards code 63. Not simulated; signoff/pending rstfan_dskw_window.

**What it needs.** The rstfan bench with each bit's rx_dskw (at code 32 and at the range's ends),
rx_rstfan's replica with an rx_dskw at code 32 in it, then the duty fix again on that bench.
