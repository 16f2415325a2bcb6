# The model's timing margin with the lane's own terms: the strobe's crosstalk and the lock error

What: the model bench's timing_margin_ui (which the stretch row timing_margin_1e12 reads) left out
two terms that the lane measures. Its strobe TIE was the characterisation's strobe deck with both
of the strobe line's neighbours quiet (0.28 / 0.36 / 0.22 ps at tt / ss / ff in the fits below),
while the lane's samplers' clock edges move by 9.89 / 15.61 / 5.90 ps peak to peak (15.33 at ss
with every wire load doubled), nearly all of it the strobe line's far-end crosstalk from its two
coupled neighbours with dqs_buf adding 13 to 25 % (the note on the strobe's jitter in the lane;
the lanes of 93f1698, read by catrak.strobe_jitter). And it placed the locked sampling point half a
delay-line step plus half a cal step from the eye centre, where the lane reads its lock point from
the detector's votes (lock_error_ps 0.53 / 4.44 / 1.71 ps from its eye centre at tt / ss / ff in
the same lanes).

## The terms now in the model

**The strobe's crosstalk TIE** (model/strobe.py, in model.ber's dual Dirac and model.budget's row
dj_tie_xt_ps, added to the quiet deck's dqs_tie_pp_ps):

    A(tau)    = sum over both neighbours j and every cursor k of |x_j(tau + k UI)|   (mV, pad)
    TIE_xt,pp = r * G * max over tau of A(tau) / min(S_rise, S_fall)                  (ps)

- x_j: the front deck's neighbour pulses at the victim's pad_rx (new: fit pulse.xtalk_pad_mv, from
  the same front deck run, no new simulation). The DQ's own crosstalk pulses at outp - outn are
  taken at rx_amp's compressed low level (the victim quiet at 0) and read about a third of what a
  crossing sees (15.7 mV summed cursors a neighbour at tt against 19.7 mV at the pad times rx_amp's
  gain of about 2.4 at its crossing), so the model reads the line where it is linear: at the pad.
- tau: the neighbours' launch grid against the strobe's edges, not fixed by the lane; the worst
  over one UI on a 0.25 ps grid, every neighbour bit free (as the peak-distortion eye does).
- S: the strobe's slope at the pad's crossing of vref (pads_rx - vref through 0) in the quiet
  strobe deck, the settled edges' mean of each polarity (fit strobe_xt.pad_slope_*_mv_per_ps).
  The rising and falling edges feed cki's and ckib's rising edges, each centred on its own ideal
  clock as the lane reads them, so the pooled peak to peak is that of the smaller slope's set.
- r and G from a new deck, strobe_xt (catrak.characterise part xstrobe, in the default parts,
  so the model bench's and the lane's characterisations run it): bench/char_strobe.sp with both
  neighbours' tx_drv inputs driven through a kit BUFx2 each by four one-UI bits 3.25 UI apart
  (700 to 1513 ps, so that each meets the strobe's edges a quarter UI later in phase), against
  strobe_v0 (the same circuit with the inputs at 0 V; edges before the first bit agree within
  0.001 to 0.04 ps). Each strobe edge's shift between the two decks is read at the pad, at
  rx_amp's output (soutp - soutn) and at dqs_buf's output (dqs_clk).
  - r = fit strobe_xt.pad_pred_ratio: the least-squares slope of the pad's measured shifts on
    -x/S (+x/S for a falling edge) predicted from the front deck's pulses at each edge's crossing.
    1 where voltage over slope were exact; the strobe's driver is mid-swing at its crossing where
    the front deck's victim sat at 0, and the crosstalk's own slope adds to the edge's.
  - G = fit strobe_xt.gain_pp: dqs_buf's gain on jitter with rx_amp in front: the spread of
    dqs_clk's shifts over the spread of the pad's, each polarity, the larger. A peak to peak, as
    the term is: dqs_buf's delay also follows the crosstalk that arrives just after the crossing,
    so single edges scatter about a least-squares gain (gain_buf's rms residual 1.1 ps at ss,
    1.9 ps at ss with doubled wires). The delay line and dqs_dist are taken as one to one (the
    lane's stage table: cki within 0.2 ps of dqs_clk at tt, ss and ff); the 1.9 ns deck holds too
    few of the samplers' clock edges that follow the moved ones where the delay line is slow.

**The lock error** (model.lock.lock_error, in model.ber's placement and model.budget's row
lock_error_ps): bit 0's lock point against its eye centre at the model's trained codes
(model.tracking.train_codes), the detector's vote balance with the codes held (model.lock
lock_point: the detector's null through the calibration's discrete codes, as the lane reads its
lock point from the votes). The placement is |lock point| + half the delay line's largest step
(the loop's dither about its lock, one code each way), in place of half a step plus half a cal
step. A fit whose vote balance lies out of reach now fails the model bench (it used to print
duty_sensitivity_measured = 0 and go on).

## Figures

The four fits of the current design (/work/fits tt, ss, ff and ss with every wire load doubled,
catrak.characterise on 6bb0041's cells, 44 to 46 min of wall time each), with the xstrobe part
run on the same header and cells (three decks: front_v0, strobe_v0 again and strobe_xt; its
front_v0 gave the fits' pulses exactly, difference 0.0 mV), its two sections added to each fit.
The xstrobe part ran as catrak.characterise.characterise(DIR, header, cells, corner, jobs=2,
parts=["xstrobe"]) with each fit's own header.spice and cells.spice (the command's `--parts
xstrobe` does the same with a header it writes). Then `python3 -m catrak.model_bench --fit FIT`
before (the tree of 6bb0041) and after (this change), with `--lane-tie-pp-ps` and
`--lane-lock-error-ps` for the lane's terms.

| figure | tt | ss | ff | ss, wires x2 |
|---|---:|---:|---:|---:|
| summed pad cursors at the worst tau, A (mV) | 39.37 | 33.95 | 43.55 | 33.93 |
| pad slope S, rise / fall (mV/ps) | 5.08 / 5.14 | 2.67 / 2.88 | 9.44 / 9.66 | 2.66 / 2.87 |
| r, pad_pred_ratio (rms residual ps) | 1.148 (0.24) | 0.983 (0.41) | 0.977 (0.12) | 0.984 (0.42) |
| rx_amp's gain on jitter (least squares) | 0.997 | 1.000 | 0.988 | 0.979 |
| dqs_buf's gain on jitter (least squares) | 1.170 | 1.201 | 1.133 | 1.106 |
| G, gain_pp rise / fall | 1.194 / 1.177 | 1.264 / 1.220 | 1.135 / 1.110 | 1.227 / 1.250 |
| lane's dqs_buf stage, dqs_clk over rx_amp output TIE (run of 3ffe42a, earlier dqs_buf) | 1.20 | 1.25 | 1.15 | 1.27 |
| strobe TIE, quiet deck (ps pp) | 0.28 | 0.36 | 0.22 | 0.48 |
| strobe TIE, crosstalk TIE_xt (ps pp) | 10.61 | 15.80 | 5.11 | 15.68 |
| model's strobe TIE, model_dqs_tie_pp_ps (ps pp) | 10.90 | 16.16 | 5.34 | 16.15 |
| lane's strobe TIE, dqs_lane_tie (ps pp) | 9.89 | 15.61 | 5.90 | 15.33 |
| model's lock error, model_lock_error_ps (ps) | 1.64 | 1.24 | 0.74 | 5.62 |
| lane's lock error, lock_error_ps (ps) | 0.53 | 4.44 | 1.71 | not in those lanes |
| placement before: half dline step + half cal step (ps) | 2.12 | 3.35 | 1.34 | 3.63 |
| placement after: half dline step + model's lock error (ps) | 2.60 | 2.67 | 1.41 | 7.54 |
| timing_margin_ui before (UI) | 0.779 | 0.596 | 0.849 | 0.581 |
| timing_margin_ui after, the model's terms (UI) | 0.640 | 0.423 | 0.786 | 0.299 |
| the same fit with the lane's TIE and lock error, lane_terms_timing_margin_ui (UI) | 0.679 | 0.353 | 0.756 | 0.309 (lane TIE, model's lock error) |
| the lane's printed timing_margin_ui (its own fit, lane TIE, half steps; lanes of 93f1698) | 0.659 | 0.413 | 0.781 | 0.408 |
| linear-sum budget, tbud_margin_ui before / after (UI) | 0.796 / 0.658 | 0.674 / 0.501 | 0.852 / 0.789 | 0.658 / 0.376 |

- timing_margin_1e12 (stretch, >= 0.25 UI) falls to 0.640 / 0.423 / 0.786 UI at tt / ss / ff:
  still met. With doubled wires (printed, gates nothing) it falls to 0.299 UI, most of it the
  model's lock error there (5.62 ps, against 1.24 ps at ss as drawn).
- The model's strobe TIE against the lane's: +10 % at tt, +3.5 % at ss, -10 % at ff, +5 % with
  doubled wires. At ff the pad's own part already reads less than the lane's (4.5 ps from
  r A / S against 5.0 ps at the lane's pad in the run of 3ffe42a, the note on the strobe's jitter
  in the lane, where a fit on the neighbours' transitions explained 96 to 97 % of the pad's TIE at
  ff): the rest (the shared TX supply, the transmitter) is not in this term.
- The model's lock error does not follow the lane's: 1.64 against 0.53 ps at tt, 1.24 against
  4.44 ps at ss, 0.74 against 1.71 ps at ff (the model's lock point is the same figure the model
  bench printed before as model_lock_point_ps, at the same codes). The model's detector
  (model/slice.py) is the characterisation's nulls, cal table and capture range with Gaussian vote
  noise; the lane's reading holds whatever the transistor detector does beyond that, and the
  lane's codes are the logic's, not the model's reference training. Why they differ was not
  looked into. At ss the lane's terms give 0.353 UI, 0.07 UI below the model's own.
- The model bench's own wall time on a fit: 11 to 17 s before and after alike (a loaded
  machine); the characterisation gains one deck of the strobe deck's size (100 to 121 CPU s at the
  four corners, against 5199 CPU s of ngspice analysis in the ss characterisation).

Not done: no lane was run; the lane's printed model_timing_margin_ui (catrak.strobe_jitter
margins) now takes the model's terms, and its timing_margin_ui the lane's TIE with the model's
lock error unless the lane passes its own lock_error_ps (strobe_jitter.lane_figures takes it; the
lane bench does not pass it yet). The Slice (training, the tracking runs, the detector's noise)
still takes the quiet deck's TIE as its strobe jitter. The README's figures are a sign-off run's
and were not changed.
