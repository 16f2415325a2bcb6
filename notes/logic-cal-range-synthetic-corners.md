# Logic: training on the synthetic slow fit ends in a cal fail

What was seen: `python3 -m catrak.train --fit tests/cases/fit_synthetic_ss.json --corner ss` ends
with trim and scan passing and the calibration failing (every bit); at ff it passes but with cal
codes 1..7. A scan of the model itself (Slice.pd_p_plus at cal 8, seeds 1..8) gives the cal each
bit needs to put its null on the common eye's centre: 12 to 27 at ss, -3 to 8 at ff, 2 to 15 at tt.

Cause: in the synthetic fits the detector's uncalibrated null sits off the eye centre by a corner-
dependent amount (at ss about 10 to 20 ps, more than the cal table's +-10 ps); the mismatch
(detector offset sigma 2.5 ps, skew sigma 2 ps) adds to it. The logic reports it as the
specification asks: a cal outside 0..15 is a fail, the bit's code set to the nearer end.

Not fixed here: it is a property of the fit (synthetic, typed-in figures), not of the logic. With
fits from the transistors the same check applies; a designed-in null offset that moves with the
corner (the dqs_q tap's 42 / 34 / 57 ps at tt / ff / ss) would need a wider cal range or a
corner-tracking tap.

Seen again with the calibration by search (rtl/catrak_cal.sv from 3e7e560 on): `python3 -m
catrak.train --fit tests/cases/fit_synthetic_ss.json --corner ss` passes every step (delay code
27, cal 5 to 15) and so does ff (code 68, cal 7 to 14); every cal is within 1 of the model's best
at the trained centre (the cal whose + share is nearest 0.5, logic_env.ref_cal). The old logic
was not rerun here, so what changed between the figures above and these is not settled.
