# Lane: the lock point at ss with the kit's extracted TX clock buffer

The row: lock_error, the detector's lock point (where its votes balance) with the codes that the
logic found, within 7 ps of the lane's eye centre (transistors). Every run below is
`CATRAK_JOBS=3 signoff sim signoff/catrak.toml lane --corner ss --at wirescale=1` of the tree as it
then stood (characterisation, training on the model, the two split lane runs, 256 compared bits).

## What changed

The lane's TX clock goes through the kit's BUFx4. It came from the kit's schematic netlist (.cdl);
signoff takes the kit's SPICE netlist (.sp, the layout's extraction) for benches of kind models.
`catrak/kit.py` now writes the .sp cell as `BUFx4_ASAP7_75t_R_sp` (the .cdl's pin order, its
parasitic subcircuits with it), and the lane (Xclkb, and its TX timing deck) and the
characterisation's TX decks (char_tx, char_strobe) take it. The BUFx2 buffers of the RTL streams
and of the fifteen bench drivers stay on the .cdl (notes/lane-kit-buffer-pex.md).

At ss the .sp buffer gives clk6g a high time of 89.39 ps (the characterisation's tx deck), high
less low 12.1 ps, against 86.16 ps (6.3 ps) with the .cdl cell (a run of the same deck with the .cdl
cell, outside the sign-off run). What follows at ss:

| figure (ss) | .cdl buffer | .sp buffer |
|---|---|---|
| clk6g high time (fit tx.clk_high_ps) | 86.16 ps | 89.39 ps |
| serialiser's even/odd distortion at dout (model's dcd_ps) | 1.57 ps | 3.34 ps |
| cki's duty error (fit jitter.duty_err_ps) | -5.66 ps | -0.60 ps |
| odd sampler against the even one (model's odd_ps) | -2.44 ps | +2.63 ps |
| model's lock point at dline 46, cal 7 (model/lock.py) | 3.36 ps | 5.13 ps |
| lane's lock point at dline 46, cal 7 | 4.93 ps (notes/rx_pcpd-lock-error-ss.md, attempt 4) | 7.09 ps (run 1 below) |

The model carries the asymmetry: the fit's tx.clk_high_ps and tx.clk_to_dout_fall_ps come from the
tx deck with the same buffer as the lane, and model/slice.py moves the edge in the detector's
window by dcd_ps (notes/model-detector-edges.md). The strobe carries clk6g's duty too (cki's duty
error moved by 5.1 ps for 3.2 ps of clk6g's high time), but the detector's window is cki's high
time, whose centre is the samplers' midpoint, so that share does not move the lock point
(model/lock.py: lock_ps_per_duty_strobe_ps = 0). The model's lock point moves by half the change
of clk6g's high time: lock_ps_per_duty_ps = +0.50 at these codes (the even sampler takes the bits
launched on clk6g's rising edge).

A check outside the sign-off run (tx decks fed 01100110 and 00110011, whose edges are all of one
kind, even to odd or odd to even, with the same history): the even/odd distortion measured from the
shift between the two patterns' edges is 3.41 ps at dout, 3.41 at the TX pad, 3.41 at the RX pad
and 3.40 at the output of the strobe's rx_amp in that deck (the DQ path's cell; mean of rising and
falling edges; a script on a copy of the tree, not a project bench). So the channel and the receiver
add no even/odd distortion, and the dout figure that the model takes is the one the detector sees.

## Run 1: the .sp buffer, retrained (the tree of d23dbcb)

Training on the model of the new fit chose the same codes as before: dline 46, trims 15/15, cal 7.
0 errors in 256 bits, eye 196.9 mV and 0.719 UI (model 0.837 UI: the model's eye has a uniform bit
grid), **lock_error 7.09 ps (missed)**, the capacitor-difference reading 7.61 ps, pd_sign_agree
1.00, 70 decisions. Wall 1618 s (characterisation 527 s, the lane runs 1086 s).

Why it missed, from the model and the lane's figures:
- The vote nulls against the samplers' midpoint agree with the model's (lane -0.72 / -2.27 ps for
  rising / falling edges, model -0.32 / -3.41 ps).
- At the trained codes the model itself puts the lock point 5.13 ps from the eye centre: the
  balance lies 3.41 ps of strobe shift beyond the trained centre code. With cal 6 it would be
  1.06 ps (balance 0.66 ps before the centre code). The logic's calibration (rtl/catrak_cal.sv)
  turns the null it finds at the scan's cal 8 (2.26 delay codes after the centre code) into a cal
  offset through CAL_RATIO, which training wrote from the mean slope of the fit's cal table (3.85
  ps a code, ratio 0.648): round(-1.47) = -1, cal 7. The cal DAC's step from 8 to 7 is 2.27 ps at
  ss, not 3.85 (rx_pcpd's header gives 2.27 to 4.71 ps a code at ss), so one code took 2.27 of the
  5.68 ps needed, where two take 6.20. The even/odd distortion had moved the null at cal 8 by 0.65
  delay codes (1.61 to 2.26), not enough to change the rounding.
- The lane's lock point lies 1.96 ps later than the model's at the same codes (with the .cdl
  buffer 1.57 ps: model 3.36, lane 4.93). Its detected edges come 3.81 ps later against the
  samplers' midpoint than the model's (edge median 5.38 against 1.57 ps), and its samplers sit
  1.26 ps earlier against the eye centre (0.46 against 1.72 ps): against the eye centre the edges
  that the detector sees are 2.55 ps later in the lane. Its cause is not found; the pattern check
  above rules out the channel and the receiver adding even/odd distortion.

## Attempt 1: CAL_RATIO from the cal DAC's slope at the scan's code (commit a3f6ac5)

What: training writes CAL_RATIO from the cal table's slope at code 8, the code the scan runs at, from
its two neighbouring steps ((cal_ps[9] - cal_ps[7]) / 2: 2.97 ps a code at ss, ratio 0.84),
in place of the mean over codes 0 to 15 (tests/cocotb/logic_env.py, cal_ratio_q8). The calibration
moves the code a step or two from 8 (the detector's offset sigma is about one step), so the DAC's
slope there sets where it lands. At tt and ff the DAC's steps are even (2.28 to 2.40 and 1.30 to
1.40 ps a code) and the ratio hardly moves. Training on the same fit then chose cal 6 (dline 46,
trims 15/15 unchanged), where the model puts the lock point 1.06 ps from the eye centre; with the
lane's 2.0 ps against the model, about 3 ps is expected.

## Run 2: attempt 1 in the lane (commit 86c00eb)

The same fit (identical to run 1's), training chose dline 46, trims 15/15, cal 6. 0 errors in 256
bits, eye 196.9 mV and 0.719 UI (as run 1: the codes of the data path did not change), **lock_error
3.88 ps (met)**, the capacitor-difference reading 3.53 ps, pd_sign_agree 1.00, 70 decisions; the vote
nulls against the samplers' midpoint +2.54 / +0.89 ps (rising / falling), the balance shift 3.42 ps.
The model's lock point at these codes is 1.06 ps (model_lock_point_ps), so the lane lies 2.8 ps
later than the model (2.0 ps at cal 7): the cal step from 7 to 6 moved the lane's nulls by 3.3 ps,
the model's by 3.9 ps. The lane printed lock_ps_per_duty_ps = +0.500 (data share +0.500, strobe
share 0.000) and tx_clk_duty_err_ps = +6.06 (clk6g's high time less half its period). Wall 1538 s.

What is left: the lane's lock point lies 2 to 3 ps from the model's at the same codes (later at
ss, earlier at tt and ff: the table below), with the cause not found; a TX clock whose duty differs from the characterisation's by x ps moves the
lock point by about x / 2 ps (the model's figure) before the loop's training sees it.

## tt and ff with the same tree (commit 86c00eb's code)

| corner | clk6g high - half period (tx_clk_duty_err_ps) | cki duty error | trained dline / cal | lock_error | model's lock point at those codes | lock_ps_per_duty_ps | eye (mV / UI) | wall |
|---|---|---|---|---|---|---|---|---|
| tt | +2.62 ps | +0.89 ps | 65 / 8 | 0.98 ps (lock point -0.98) | +1.28 ps | -0.50 | 392.9 / 0.875 | 1609 s |
| ss | +6.06 ps | -0.60 ps | 46 / 6 | 3.88 ps (+3.88) | +1.06 ps | +0.50 | 196.9 / 0.719 | 1538 s |
| ff | +1.28 ps | +1.09 ps | 57 / 7 | 1.87 ps (-1.87) | +0.42 ps | +0.50 | 486.2 / 0.938 | 1651 s |

0 errors in 272 / 256 / 256 bits. The codes at tt and ff are those the .cdl buffer gave (README:
65 / 8 and 57 / 7). With the .cdl buffer the lock errors were 0.19 / 4.93 / 1.88 ps and the eyes
0.891 / 0.766 / 0.953 UI wide: the longer even bits narrow the eye at ss by 0.047 UI (3.9 ps). The
sign of lock_ps_per_duty_ps follows the kind of bit the even sampler takes at the trained code.
The doubled-wire lane (wirescale 2) was not run.

## Then: the calibration by search

The logic's calibration then became a closed-loop binary search at the trained centre
(rtl/catrak_cal.sv, after "Design of High-Density Power-Efficient Transceiver for
Next-Generation HBM", Section 4.3.2): each bit's cal code is searched until its detector's votes
balance on the model, so no CAL_RATIO register and no linear map from the delay line to the cal
DAC is left, and the DAC's short 7-to-8 step at ss no longer needs a ratio of its own. The
slope-at-code-8 ratio above is therefore not in the project; the lane at ss is to be run again
with the search.
