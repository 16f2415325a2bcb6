# Logic: the calibration from the eye scan missed 750 MHz at ss

What failed: a scratch run of the stock asap7 OpenROAD flow (outside the project, nothing of it
committed) routed catrak_logic with a worst setup slack of -1.136 ns at ss with a 5 % derate
against the 1.333 ns period. The slow paths were catrak_cal's: the eye scan's per-bit vote sum
through a multiply, a barrel-shifted divisor and a 28-bit compare and subtract to cal_out
(2.4 to 2.7 ns at ss). The eye scan's per-bit run sums (V, Q, P, M of sixteen bits, for that
division) were 41.7 % of the logic's area.

Cause: the calibration computed each detector's null from the scan's vote sums and turned its
distance from the centre into cal steps through a ratio (CAL_RATIO, written from the model's fit):
long arithmetic between flops, and a register that the model had to fill in.

Fix: the calibration is a closed-loop search (the dissertation "Design of High-Density
Power-Efficient Transceiver for Next-Generation HBM", Section 4.3.2): with the delay line at the
trained centre, each bit's 4-bit cal code by a binary search on the sign of its votes, four trials
of CAL_VOTES qualified decisions, then the two codes around the balance counted again and the
nearer kept (rtl/catrak_cal.sv). The eye scan keeps only the common eye's run; CAL_RATIO, the
nulls' registers and catrak.train's ratio from the fit are gone. Its arithmetic is 12-bit sums
and compares. Yosys and abc against the kit's slow library (scripts/logic_estimate.sh, no wires)
then gave 2,767 flops (4,222 in the flow run before) and a worst setup slack of +384 ps at ss with
the 5 % derate; the flow's own figures come with the flow bench.
