# Logic: the calibration by search flagged a bit whose balance sat just past code 15

What failed: in tb_ctrl.py's retrain_keeps_trims (synthetic typical fit, seed 1) the first
training calibrated bit 7 to 14, and the retrain after it ended in a cal fail with bit 7 alone
flagged at 15. The model's best cal for bit 7 at that centre is 15 (its + share 0.45 at 14, and
just below 0.5 at 15): the balance lies a fraction of a step above the range.

Cause: the first rule flagged a bit whenever its count at code 15 still had more - than + votes
(or at code 0 more + than -), however near the end the balance was. A balance 0.1 step past 15 is
as well served by 15 as one 0.1 step past 7 is by 7, and the vote noise of one count (CAL_VOTES
256) decided between pass and fail.

Fix: at an end the second count is taken one code inside (14, or 1 at code 0), and the bit fails
only when the straight line through the two counts puts the balance more than half a step outside
the range (|B| < 3 |A|, rtl/catrak_cal.sv). tb_cal.py's twin has a balance at 15.2 (passes) and at
16.2 (flagged) among its known answers; tb_logic.py's cal_cannot_succeed still sees bit 5 (25 ps
off) flagged alone.
