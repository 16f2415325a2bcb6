# Logic: the detector null from the eye scan was a code off

What failed: the first calibration (rtl/catrak_cal.sv) placed each detector's null from the signs of
the per-code vote sums only (null = run start + codes voting + + half the codes voting 0). In the
cocotb bench `train_normal` (synthetic typical fit, seed 1) it missed the model's null by up to
1.1 codes (bit 2: 63.5 against the model's 64.6; bit 7: 60.5 against 61.5), and bit 7, whose
model cal is 14.6, came out at 16: a cal fail on a fit where every cal is in range.

Cause: a sign count resolves half a code at best, and near the null, where the share of + votes is
0.6 to 0.8, a window of about 64 votes gives the wrong sign often enough to move it by a code.

Fix: the scan keeps, per bit over the eye's run, the sum of the votes V and the qualified decisions
Q, and catrak_cal takes the null as the sum over the run's codes of the share of + votes,
s - 1/2 + L/2 (1 + V/Q), in eighths of a code (one 10-step division a bit; PRBS7 gives nearly the
same number of qualified decisions at every code, which makes V/Q that sum's mean). The sign
counts stay, to tell a null outside the eye. After the fix the bench's nulls lie within 0.45 code
of the model's and every cal within 1 of the model's best (train_normal passes).

Superseded: the calibration no longer estimates the null from the scan; it searches each cal code
at the trained centre (rtl/catrak_cal.sv, notes/logic-cal-timing.md).
