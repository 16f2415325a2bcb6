# The strobe's jitter in the lane: crosstalk from its coupled neighbours, then dqs_buf

What: with the fifteen neighbours switching, the samplers' clock edges (cki rising, ckib rising)
move against an ideal clock by 9.67 / 14.86 / 5.79 ps peak to peak (2.19 / 3.34 / 1.31 ps rms) at
tt / ss / ff, and 15.14 ps at ss with every wire load doubled, where the characterisation's strobe
deck, its neighbours quiet, gives 0.26 / 0.34 / 0.24 ps (fit jitter.dqs_tie_pp_ps). None of it is
shared with the data at the samplers' input: the correlation of the strobe's TIE with the DQ
edges' TIE at the same instants is -0.03 / -0.07 / +0.06 (+0.10 with doubled wires), so nothing
cancels at the sampler and the timing budget must take the whole. With it the 1e-12 timing margin
falls from 0.781 / 0.538 / 0.857 UI to 0.668 / 0.363 / 0.790 UI (0.505 to 0.328 with doubled
wires), still above the 0.25 UI of timing_margin_1e12. Figures: `python3 -m catrak.strobe_jitter`
on the lane folders of the whole sign-off run of 3ffe42a (no new simulation); the lane bench now
prints them (dqs_lane_tie_*, timing_margin_ui beside model_timing_margin_ui).

Cause, stage by stage (TIE of the strobe's rising edges, peak to peak, run 0 and run 1 of each
corner, each against its own fitted ideal clock; a scratch reading of the same lane.txt tables,
not a project figure):

| node | tt | ss | ff | ss, wires x2 |
|---|---:|---:|---:|---:|
| pads_rx (strobe at the RX pad) | 7.9 / 8.0 | 11.1 / 11.4 | 5.0 / 5.0 | 12.2 / 12.2 |
| soutp - soutn (rx_amp out) | 7.9 / 7.9 | 11.7 / 11.8 | 5.0 / 4.8 | 12.4 / 12.5 |
| dqs_clk (dqs_buf out) | 9.5 / 9.5 | 14.6 / 14.8 | 5.7 / 5.6 | 15.7 / 15.9 |
| cki | 9.5 / 9.5 | 14.8 / 14.9 | 5.6 / 5.6 | 15.1 / 15.1 |

- Most of it is on the strobe line already at the RX pad: far-end crosstalk from the two lines
  coupled to it (nb3 | DQS | nb4 in bench/lane.sp, the same triple as the DQ's). A least-squares
  fit of run 0's pad TIE on the two neighbours' signed transitions near the strobe's launch
  explains 95 % of its variance at tt, 81 to 86 % at ss and 96 to 97 % at ff, about 1.8 / 2.4 /
  1.1 ps per neighbour switching with the edge (neighbours switching the same way as the strobe
  make its edge early); the strobe driver's supply (vdd_drvs) at the same instant correlates
  with the pad TIE by |r| <= 0.21. Two
  neighbours switching either way give the four steps of the peak to peak (4 x 1.8 = 7.2 ps at tt).
  The DQ takes the same crosstalk from its own neighbours, and the model's eye holds that; the
  strobe has no eye, and the model takes its TIE from a deck with quiet neighbours.
- dqs_buf adds 20 / 25 / 13 to 16 % to rx_amp's output TIE (tt / ss / ff): its delay follows
  the input's slope at the crossing (notes/dqs_buf-jitter.md: -0.036 / -0.097 / -0.020 ps per
  mV of amplitude), and the crosstalk moves the slope as well as the crossing. rx_amp adds up to
  0.6 ps at ss and nothing at tt and ff; the delay line and dqs_dist nothing measurable (within
  0.2 ps; 0.7 ps less with doubled wires).
- The strobe's and the data's neighbours switch independently (each bench driver has its own
  PRBS7 seed), so their crosstalk jitters are independent: that is why the correlation is near
  zero. The supply network (pdn_tx), which is common to both, moves them too little to show.

Fix (not done here): the budget now holds the lane's figure (the lane prints its own margin); the
model bench (model.timing_margin_ui, which timing_margin_1e12 reads) still takes the quiet deck's
TIE. The design options: a strobe line with quiet or grounded lines beside it (the interposer's
routing: no signal line coupled to DQS), which would take out most of the pad's part; a strobe
receiver whose delay does not follow the input's slope (dqs_buf); and in the model, the strobe's
crosstalk from the fit's crosstalk pulses at the strobe's edges, so that the model bench's own
margin holds it.

Since: the model bench's margin holds the strobe's crosstalk from the fit's neighbour pulses at the
pad, the strobe deck's slope and a crosstalk deck's gain on jitter (the note on the model's timing
margin with the lane's terms: timing_margin_1e12 0.640 / 0.423 / 0.786 UI on the fits of 6bb0041).

Since the strobe's line runs between two grounded shields (bench/ch_line3mm.sp, Strobe shields;
bench/lane.sp, triple 2), its two coupled neighbours carry no bits: in the whole .ci/run of ae1549f
(transistors, 256 bits at each corner, 128 with doubled wires) the lanes read dqs_lane_tie 1.38 /
1.80 / 1.58 ps p-p at tt / ss / ff and 1.80 ps with every wire load doubled (9.86 / 15.64 / 5.90 /
15.33 in the release run of ce5d748), and their own 1e-12 margins lane.timing_margin_ui 0.661 /
0.457 / 0.748 / 0.210 UI (0.585 / 0.288 / 0.744 / 0.323); the model's crosstalk term is 0 (no
driven neighbour in its strobe deck), its timing_margin_1e12 0.701 / 0.389 / 0.814 UI. With
doubled wires the strobe path's duty error, not the crosstalk, now sets the margin
(signoff/pending wl2_timing_margin, strobe_path_duty).
