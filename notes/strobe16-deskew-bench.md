# The sixteen bits on one strobe: the per-bit fit, the model's deskew and the sixteen-bit bench

What was added, what it costs and what its runs gave. Commands: `python3 -m catrak.strobe16
--corner C [--wirescale 2]` (bench), `python3 -m catrak.characterise --parts bits16` (the part
alone), `python3 -m catrak.model_bench --fit FIT` (model only).

## The fit's per-bit section (characterise part bits16)

- `bit_arrival_ps` (16, by tap): each bit's cki rising arrival less the lane's bit's, from the
  sixteen-bit deck (bench/tb_strobe16.sp: rx_dline-shaped edges -> rx_dqs_spine -> sixteen rx_dskw
  at code 32 -> sixteen dqs_dist with dqs_dist's design loads 3.5 / 2 fF).
- `dskw_delay_ps` (64): the deskew's delay by code from one rx_dskw + dqs_dist stepped through its
  64 codes, two strobe periods a code (bench/tb_strobe16_dskw.sp).
- `dq_skew_ps` (16, by tap): model.assumed's stated set (an allocation within +-1.5 ps, 0 on the
  lane's tap), and `lane_bit`: the tap bench/rx_dqs_path.sp puts the lane's bit on (3).
- Both decks time the i phase only: rx_dskw and dqs_dist are each two copies of one circuit that
  share the supplies and (rx_dskw) the static code lines; catrak.strobe16.phase_cell cuts each to
  its i phase (rx_dskw 105 of 198 devices, dqs_dist 17 of 34). At tt against the whole cells: the
  sixteen arrivals within 0.0001 ps (lane's absolute 0.0007 ps), 6.97 M device-iterations against
  13.6 M; the table within 0.049 ps (codes 35 to 40, elsewhere 0.01 ps), 8.88 M against 19.0 M.
- The sixteen-bit deck starts from 0 V (uic) and is read from 433 to 950 ps: read from 600 ps to
  1.1 ns instead, every arrival moved by less than 0.0002 ps at tt (stand-in cells).
- Cost at tt: about 15.9 M device-iterations, against the characterisation's 85 M today.

## The model (model/slice.py, model/deskew.py, catrak/model_bench.py)

Bit k samples at the common delay-line instant + bit_offset_ps(k) = arrival_k + dskw[code_k] -
dskw[32] - dq_skew_k (Slice.bit_offset_ps; with the fit's section the drawn DQ skew is still drawn,
so that the other draws stay, and not used). The Slice's bit 0 is the lane's bit on the fit's
lane_bit tap (tap_of_bit swaps it with bit lane_bit). Without the section the Slice is as before
(drawn skew, a stated table of 0.5 ps a code, bit_offset_ps exactly 0 at code 32). The model
bench runs the step's twin (model.deskew.train_dskw: the common scan at code 32, each bit's largest
passing code at the scan's last code and smallest at its first, their mean) on a Slice of its own
and prints dskw_residual_ps, arrival_spread_ps and timing_margin_worst_ui (the lane bit's 1e-12
opening less twice its placement plus the worst |residual|).

`python3 -m catrak.model_bench --fit F` on the reference fits of a079c96 (/work/ref/char_*),
without and with the per-bit section of this tree's cells (this bench's decks at each corner):

| fit | timing_margin_ui | timing_margin_worst_ui | dskw_residual_ps (bit) | arrival_spread_ps | track_error_ui |
|---|---|---|---|---|---|
| tt | 0.6038 | 0.5916 | 0.509 (14) | 0 | 0.1205 |
| tt + section | 0.6038 | 0.5994 | 0.186 (4) | 0.384 | 0.0782 |
| ss | 0.3312 | 0.3189 | 0.514 (4) | 0 | 0.1151 |
| ss + section | 0.3312 | 0.3195 | 0.489 (7) | 0.516 | 0.0959 |
| ff | 0.7740 | 0.7665 | 0.311 (1) | 0 | 0.0993 |
| ff + section | 0.7740 | 0.7688 | 0.216 (2) | 0.263 | 0.0551 |
| ss, doubled wires | 0.1968 | 0.1830 | 0.578 (5) | 0 | 0.1686 |
| ss, doubled wires + section | 0.1968 | 0.1873 | 0.396 (11) | 0.925 | 0.1517 |

Without the section the deskew figures are those of the Slice's drawn skew (bits_from_fit 0). With
it every figure of the model bench that existed is unchanged but the tracking error, which reads
the worst of the sixteen bits: the section's arrivals and stated DQ skew (within 1.5 ps) replace
the drawn skew (sigma 2 ps, up to 5.4 ps), and track_error_ui falls at every corner (the track_ramp
row's max 0.15 UI is met before and after at tt, ss and ff). With the stand-in spine of the first
runs (8.04 ps spread at tt) the model's own training code moved (start_code 65 -> 66) and
timing_margin_ui fell to 0.548 at tt. The twin's common scan first took the longest passing run
even where code 0 cut it (ss: 0..22, three bits out of range); it now takes a whole run first, as
the logic does (35..56 there, none out of range).

## Trained codes (catrak.train with the logic's deskew step, its search of 7a27fe2)

| fit (/work/ref/char_*) | tt | ss | ff | ss, doubled wires |
|---|---|---|---|---|
| released (a079c96): dline / cal | 64 / 7 | 45 / 6 | 57 / 7 | 19 / 9 |
| no per-bit section | 65 / 7 | 46 / 6 | 56 / 5 | 19 / 9 |
| with the cells' section | 63 / 7 | 45 / 5 | 55 / 5 | 18 / 8 |
| bit 0's dskw: no section / with it | 27 / 33 | 32 / 31 | 28 / 33 | 29 / 32 |

Trims 15 / 15 everywhere; every step passed, no bit out of range. (With the logic's first search,
2c9ebb6, at tt: 65 / 7 and 63 / 6.) The lane's bit (the logic's bit 0) gets a deskew code of its
own, which bench/rx_dqs_path.sp does not apply yet (its tap goes to its dqs_dist directly).

## The bench (catrak/strobe16.py)

The training's fit is tests/cases/fit_synthetic_C.json (ss's for ss with doubled wires) with this
bench's bit_arrival_ps, dskw_delay_ps and model.assumed's dq_skew_ps put in: the per-bit step
depends only on the bits' offsets against one another and the deskew table, which the bench
measures, and a characterisation of its own would cost about 85 M device-iterations more.
Runs of this tree (the cells rx_dqs_spine and rx_dskw, no stand-in; the deskew codes from the
logic's DSKW registers; tt by `signoff sim signoff/catrak.toml strobe16 --corner tt -j 1`, the
others by hand, CATRAK_JOBS=2), with the logic's search of 7a27fe2 and, in brackets, its first
search (2c9ebb6):

| | tt | ss | ff | ss, doubled wires |
|---|---|---|---|---|
| dskw_residual_ps (bit) | 1.550 (0) [0.796] | 2.777 (10) [1.285] | 0.848 (10) [1.238] | 1.513 (9) [2.466] |
| row | max 3 | max 3 | max 3 | max 5 (stretch) |
| arrival_spread_ps before the deskew | 0.384 | 0.516 | 0.263 | 0.925 |
| arrival spread after (the DQ skew taken up) | 3.442 | 4.067 | 3.568 | 3.346 |
| dskw_out_of_range | 0 | 0 | 0 | 0 |
| table: largest step / range (ps), reversals | 0.399 / 20.53, 0 | 0.510 / 28.17, 0 | 0.365 / 16.35, 0 | 0.720 / 39.67, 0 |
| device-iterations (M), ngspice CPU s | 23.05, 321 | 22.30, 230 | 22.75, 231 | 21.99, 224 |

(signoff sim at tt also ran the stretch row's wirescale 2 at tt: 1.556 ps.) The residuals are
against the lane's bit, so its own deskew error is in every bit's: at ss all sixteen are 0.6 to
2.8 ps negative (the lane's bit's code 35 sits high), 2.777 ps of the 3 ps allowed.
Each run: the sixteen-bit deck twice (1,984 devices, about 3,500 Newton iterations and 1,094 time
points: 6.6 to 7.2 M) and the table deck once (122 devices, about 71,000 iterations and 23,261
points: 8.5 to 8.9 M), plus the training (Icarus, about 2 minutes). The lane's bit is the latest
tap (3) at tt, ss and doubled wires; at ff tap 12 leads it by less than 0.001 ps.

## Tried and not kept

- A one-code-a-period table (read on the edge right after the code change): not run; the cell's
  header says its loaded nodes settle from the second edge on.
- 64 copies of the cell in one deck: 7,808 devices over 6 periods, about the same
  device-iterations as the one cell over 130 periods, not run.
- The first stand-in of rx_dskw (NMOS switches only) settled too slowly at ss with doubled wires
  (0.88 ps scatter of the edges read); the stand-ins are used only where the netlist lacks the cell.

With rx_dskw of c8e28b7 (its input buffer A0, bit0 on d4; the merge d262773) at tt only, by hand:
dskw_residual_ps 1.707 (bit 0), arrival_spread_ps 0.336 (latest tap 4, tap 3 within 0.001 ps),
table step 0.437 / 0.323 ps, range 24.83 ps, no reversal, 23.05 M device-iterations, 173 CPU s.
ss, ff and doubled wires were not run again with that cell.
