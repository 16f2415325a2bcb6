# Every wire load doubled: make wireload on ab88068, and the doubled-wire lane's story

This section stood in the README until its figures were replaced by those of the release run of
ce5d748 (the README's section "Every wire load doubled"). It is kept unchanged below: `make
wireload` (the lane, model, sampler_mc and dline benches at both wire scales) has not been run
since ab88068, so its model, sampler_mc and dline rows are that commit's.

`make wireload` would have failed on every lane run since 7cd9dca, which ends the lane's log with
its progress line `lane CORNER: done: ... (N s)` after its figures: catrak.wireload took any line
last that is not a figure for the bench's error. It now reads that one line as the end of a lane
that finished (any other line last still fails it; tests/test_wireload.py). The fix was found when
the margins plot was redrawn from the release run's lanes, which end the same way; no `make
wireload` has been run since.


ASAP7 draws no analog layout, so every estimated wire load doubled (wirescale = 2) stands in for
it. `make wireload CORNER=ss` (on a clean clone of ab88068) printed the table below. That commit's
rx_pcpd held d0 in a flip-flop and its lock_error was read from the capacitor differences; with the
d0 latch, in the whole run of 05aef7a, the lane with every wire load doubled at ss trained delay
code 19 and cal 9, kept 0 errors in 256 bits, 204.25 mV and 0.750 UI, and locked 1.41 ps from the
eye centre where its votes balance (2.03 ps from the differences; every vote agreed with its
difference). The model, sampler_mc and dline rows were not rerun with the latch (sampler_mc and
dline do not contain rx_pcpd). In the whole run of 98d6a54 (the dividers' reset, the .sp clock
buffer and the calibration by search) the doubled-wire lane at ss kept 0 errors in 256 bits of the
RTL's words, 196.1 mV and 0.703 UI, but its training's calibration failed (cal 15, lock 20.59 ps).
The cause was the fit's cal table, not the search: with doubled wires rx_pcpd's d0 band reaches
15.7 ps into the samplers' UI, and the characterisation read cal codes 11..15 from points in it
(-44 to -62 ps, where the detector's votes give -18 to -26 ps at code 15). The characterisation
now leaves out a cal point whose vote contradicts its capacitor difference (catrak/pcpd.py
cal_null; notes/lane-wl2-cal-table.md), and in the whole run of 93f1698 the doubled-wire lane
trained every step (delay code 19, cal 9 for bit 0), locked 0.99 ps from its eye centre and kept
0 errors in 256 bits, 196.1 mV and 0.703 UI.

| bench | figure | unit | wirescale = 1 | wirescale = 2 | change | change % | limit at ss |
|---|---|---|---:|---:|---:|---:|---|
| lane | errors | errors | 0 | 0 | 0 |  | <= 0; <= 0 at wirescale = 2 (stretch) |
| lane | bits | bits | 256 | 256 | 0 |  | >= 254 |
| lane | eye_height_mv | mV | 207.66 | 204.25 | -3.41 | -1.64 % | >= 60; >= 60 at wirescale = 2 (stretch) |
| lane | eye_width_ui | UI | 0.7656 | 0.75 | -0.0156 | -2.04 % | >= 0.5; >= 0.5 at wirescale = 2 (stretch) |
| lane | lock_error_ps | ps | 5.9 | 6.98 | +1.08 | +18.31 % | <= 7 |
| lane | energy_pj_per_bit | pJ/b | 0.2571 | 0.2633 | +0.0062 | +2.41 % |  |
| lane | cpu_s_per_bit | CPU s/b | 2.0206 | 1.9451 | -0.0755 | -3.74 % |  |
| model | eye_height_mv | mV | 204.75 | 203.8 | -0.949 | -0.46 % |  |
| model | eye_width_ui | UI | 0.83727 | 0.83637 | -0.000897 | -0.11 % |  |
| model | timing_margin_ui | UI | 0.53707 | 0.53454 | -0.002524 | -0.47 % | >= 0.25 (stretch) |
| model | track_error_ui | UI | 0.10275 | 0.1199 | +0.01716 | +16.70 % | <= 0.15 |
| model | track_off_error_ui | UI | 0.41566 | 0.50162 | +0.08596 | +20.68 % |  |
| model | vbud_margin_mv | mV | 163.44 | 162.73 | -0.718 | -0.44 % |  |
| model | tbud_margin_ps | ps | 51.251 | 50.918 | -0.3332 | -0.65 % |  |
| sampler_mc | offset_trimmed_mv | mV | 4 | 3 | -1 | -25.00 % | <= 12 |
| dline | step_max_ps | ps | 2.8496 | 3.851 | +1.001 | +35.14 % | <= 4 |
| dline | range_ps | ps | 317.19 | 434.54 | +117.4 | +37.00 % |  |
| dline | reversals | steps | 0 | 0 | 0 |  | <= 0 |

At tt and ff (`make wireload CORNER=tt`, `CORNER=ff`, the same commit) nothing comes near a limit:
lane eye 391.9 / 487.2 mV, lock error 3.08 / 3.48 ps, dline step 2.58 / 1.69 ps, trimmed offset
3.5 / 5.1 mV. What lost margin first when the wires came in, at ss, on that commit: the delay
line's largest step (2.85 to 3.85 ps against 4 ps) and the detector (lock error 5.90 to 6.98 ps
from the capacitor differences; a decision near the null can take the whole half period left for
its reset: notes/lane-wl2-characterisation.md). The data path keeps its eye (-1.6 % height,
-2.0 % width). The plot of these runs (`make wireload-plot`; its lock-error panel was that commit's
capacitor-difference reading) stood as `docs/margins_wirescale.png` until that file was redrawn
from the release run's lanes (`python3 scripts/plot_margins.py --run`).

