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

## The serialiser's edges in the margin

What: the model's eye as a bound on the lane's (the note on that bound) takes the lane's edges:
tx_ser8 launches on both edges of clk6g, so its bits alternate between UI + 2 dcd and UI - 2 dcd
at dout (dcd = (t_high + d_f - d_r - UI) / 2 from the fit's tx figures: 1.35 / 3.34 / 0.55 /
3.68 ps at tt / ss / ff / ss with doubled wires), or sit at the ser deck's dout edges by kind and
polarity where the fit has tx.dout_edge_ps, and the supply droop moves tx_drv's edges. The timing
margin (model.ber's bathtub, the model bench's timing_margin_ui, which the stretch row
timing_margin_1e12 reads, and catrak.strobe_jitter's margins) and the linear-sum budget still read
the uniform grid of the fit's pulses, so they left out the short bit's closure.

Change:
- model.ber's bathtub builds its levels with the serialiser's edges (model.pulse.Pulses with
  model.receiver.serialiser_edges_ps), over two periods of PRBS7 (254 bits: 127 is odd, so one
  period would give each bit one kind only; with both, every bit is read once of each kind, the
  short bits' eye with the long ones', as the lane's two samplers read them). The spread S_ser of
  the ser deck's table is a dual Dirac term of its own (dj_ser_spread_ps, 0 with the 1010
  figures). The eye it reads its centre and crosstalk alignment from is model.eye's lane-edge eye
  without the droop's edge movement (eye_details(..., lane_edges=True, droop_edges=False), a new
  argument; pd_eye is unchanged). The model bench prints ser_dcd_ps.
- model.budget gains the timing row ser_edges_ps: that eye's peak-distortion width less the
  uniform one's. isi_xtalk_ps stays the uniform eye's (UI - width), so the two rows together are
  UI - the lane-edge width; the voltage rows stay the uniform eye's (the short bit's lower worst 1
  is not in the voltage margin: not done).
- A fit without tx.clk_high_ps or tx.clk_to_dout_fall_ps fails the margin (FitError from
  model.ber.serialiser_terms; the model bench exits 2): the uniform grid would leave the
  distortion out without saying so. The eye still takes 0 there. Edges that are not a fraction
  of a UI fail (ValueError), a garbled number or table fails the fit's check. The committed
  synthetic fits gained the two figures with dcd = 0 exactly.

No term counted twice:
- dj_duty_ps is |jitter.duty_err_ps|, cki's duty error from the strobe deck (cki's high time less
  half its period): the strobe path's, which sets the odd sampler against the even one, so that
  with the loop holding their midpoint each sits half of it from its eye centre. The serialiser's
  distortion changes the data bits' lengths, with both kinds' eye centres on the uniform grid for
  the 1010 figures (a kind-0 bit from -dcd to UI + dcd, a kind-1 bit from UI + dcd to 2 UI - dcd).
  Different edges (the samplers' clocks against the data's), so neither holds the other; both
  stay. model.lock's duty sensitivity says the same from the other side: the TX clock's duty
  reaching the strobe transmitter moves the lock point by 0 in the model.
- dj_supply_ps is |timing.dq_ps_per_mv| times the worst droop: the whole DQ path's delay per mV
  (-0.126 / -0.202 / -0.076 / -0.257 ps/mV), of which tx_drv's timing.drv_ps_per_mv (-0.041 /
  -0.060 / -0.026 / -0.061 ps/mV) is a part. The lane-edge eye's droop window J_droop = |s_drv| x
  droop is that part again, so the margin's eye leaves it out (droop_edges=False) and dj_supply
  keeps the whole path's. A test moves drv_ps_per_mv and checks that pd_eye narrows while the
  margin and the row stay to the last digit.
- lock_error_ps is the model's lock point at its trained codes against the uniform eye's centre
  (model.slice, whose detector already takes dcd at the edge it sees): a placement; ser_edges_ps
  is a width. The 1010 figures close both kinds' eyes symmetrically about that centre. With the
  ser deck's table the lane-edge eye's centre moves a little against the uniform one; the
  placement does not take that (not done).
- The training (model.slice, catrak.train) reads the uniform eye as before and is unchanged.

Known answers (tests/test_model_margin_edges.py, on a typed-in fit with straight 20 ps edges and
no ISI on an 80 ps UI): dcd = 0 gives the uniform grid's bathtub to the last digit (and the
committed synthetic fit its old margin, 0.5938081530624029 UI with a 1 ps lock error, exactly);
dcd = +1.5, -1.5 and 3 ps close the budget row and the linear-sum margin by 2 |dcd| within
0.02 ps and the bathtub's opening within 0.15 ps, every other row unchanged; a table of edges by
kind and polarity closes the row by (|r1 - r0| + |f1 - f0|) / 2 + S_ser (4.5 ps; 2.5 ps with one
kind's polarities swapped). The bathtub's samplers decide against a fixed threshold, where the
peak-distortion eye has none: a 1 is read wrong before its rising edge and a 0 before its falling
one, so where the edges differ by polarity the bathtub closes by the range of all four edges
(max e - min e) plus S_ser, more than the row (6 ps against 4.5 ps in the test, 5.5 ps
measured). For the 1010 figures both are 2 |dcd|.

### Figures

`python3 -m catrak.model_bench --fit FIT` before (the tree of de46796) and after (this change), on
the four stored fits with the two sections of the xstrobe part (as above) and timing.drv_ps_per_mv
(from each fit's own front decks, as the note on the model's eye bound made it) added: the
default characterisation's figures. The second set adds the ser deck's tx.dout_edge_ps (scratch
runs of the ser deck, the same note; not in the default characterisation; ff's read from its last
55 bits). `--lane-tie-pp-ps` / `--lane-lock-error-ps` as above for lane_terms_timing_margin_ui.

| figure | tt | ss | ff | ss, wires x2 |
|---|---:|---:|---:|---:|
| dcd, 1010 figures (ps) | 1.35 | 3.34 | 0.55 | 3.68 |
| ser_edges_ps, budget row (ps) | -3.64 | -9.39 | -1.27 | -10.26 |
| bathtub's 1e-12 opening, closure (ps) | 3.00 | 7.65 | 0.98 | 8.53 |
| timing_margin_ui before (UI) | 0.640 | 0.423 | 0.786 | 0.299 |
| timing_margin_ui after (UI) | 0.604 | 0.331 | 0.774 | 0.197 |
| lane_terms_timing_margin_ui before / after (UI) | 0.679 / 0.643 | 0.353 / 0.261 | 0.756 / 0.744 | not in those lanes |
| tbud_margin_ui before / after (UI) | 0.658 / 0.614 | 0.501 / 0.389 | 0.789 / 0.773 | 0.376 / 0.252 |
| with the ser deck's table: ser_edges_ps (ps) | -4.60 | -10.07 | -2.27 | -12.33 |
| with the table: opening closure (ps) | 4.12 | 8.27 | 2.31 | 10.30 |
| with the table: timing_margin_ui after (UI) | 0.590 | 0.324 | 0.758 | 0.176 |
| with the table: tbud_margin_ui after (UI) | 0.602 | 0.380 | 0.761 | 0.228 |

- timing_margin_1e12 (stretch, >= 0.25 UI, read at tt / ss / ff) falls to 0.604 / 0.331 /
  0.774 UI: still met, at ss by 0.081 UI where it was 0.173 UI. With the lane's strobe TIE and
  lock error at ss it is 0.261 UI. With doubled wires (the model bench does not run there in the
  sign-off) it falls to 0.197 UI, 0.176 UI with the ser deck's table: below 0.25 UI.
- The bathtub closes by less than the budget's row with the 1010 figures (7.65 against 9.39 ps at
  ss): the row is the peak-distortion width, whose worst pattern for the short bit the PRBS7
  levels of the bathtub hold less often than at its 1e-12 point.
- Every other figure the model bench prints is the same before and after (the eye, the lock
  error, the training's codes, the tracking), but the margins above and the new rows.
- The model bench's wall time on a fit (two at a time on a loaded machine): 15 to 21 s before,
  17 to 28 s after (the bathtub's 254-bit levels with the kinds' edges).

Training: `python3 -m catrak.train --fit FIT --out DIR --corner C` on the four fits of the first
set, with the tree of de46796 (an archive of it in a scratch folder) and with this change: the
same codes.json at every corner (bit 0: dline 64 / 45 / 57 / 19, trims 15 / 15, cal 7 / 6 / 7 / 9
at tt / ss / ff / ss with doubled wires; every step passed). model.slice and catrak.train were
not changed.

Tests: `python3 -m pytest -q tests/test_model_*.py tests/test_strobe_jitter.py tests/test_train.py`,
151 passed (the eye's test of a fit without the 1010 figures now takes them out of the synthetic
fit, which has them).

Not done: no lane was run; the README's and the datasheet's figures are a sign-off run's and were
not changed; the voltage budget and the placement do not take the serialiser's edges (above).
