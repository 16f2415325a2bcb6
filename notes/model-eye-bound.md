# The model's peak-distortion eye as a bound on the lane's eye

The model's eye (model.eye.pd_eye: worst pattern, neighbours at their worst alignment, the supply's
worst droop) was wider and at ss taller than the transistor lane's 256-bit PRBS7 eye of the same
design. A peak-distortion eye cannot be wider than any run of the circuit it models, so the model
lacked something the transistors have. Lane figures (the whole sign-off run of the current design,
256 bits, at the sampler input) and the model's eye before this work:

| corner | lane (mV / UI) | model before (mV / UI) | width: model - lane |
|---|---|---|---|
| tt | 393.8 / 0.875 | 363.0 / 0.9296 | +4.55 ps (+6.2 %) |
| ss | 196.5 / 0.719 | 204.8 / 0.8370 | +9.84 ps (+16.4 %) |
| ff | 486.5 / 0.938 | 453.0 / 0.9653 | +2.28 ps (+2.9 %) |
| ss, wires x2 | 196.1 / 0.703 | 203.3 / 0.8362 | +11.10 ps (+18.9 %) |

What was run (pre-layout, ngspice with the ASAP7 cards, at most two at a time): the four fits of
`python3 -m catrak.characterise --corner C` (tt, ss, ff, ss with --wirescale 2) as made for this
work, read only; beside them, with each fit's own header and cells, scratch runs of single decks
(below); no lane run. The model's figures are `model.eye` on those fits.

## Candidates, one at a time

### 1. The serialiser's even/odd distortion (found: most of it)

Cause: the fit's pulses are those of a bit exactly one UI long launched from a bench source
(bench/char_front.sp), so the model's bits all last a UI. The lane's tx_ser8 launches on both
edges of clk6g (from the kit's extracted BUFx4), so its bits alternate between UI + 2 dcd and
UI - 2 dcd, dcd = (t_high + d_f - d_r - UI) / 2 from the fit's 1010 tx deck (1.35 / 3.34 / 0.55 /
3.68 ps at tt / ss / ff / ss with doubled wires), and the lane reads both kinds of bit on one
uniform grid. At ss the short bit loses more than its 6.7 ps: the channel's ISI makes its pulse
lower and narrower, so its eye closes by 9.4 ps.

Change: model/receiver.py superposes the stream by its steps with each edge at its kind's offset
(the step from the pulse, s(t) = sum q(t - k UI)), and takes the worst 1 and 0 over a victim of
either kind (checked against every pattern of nine bits of both kinds in
tests/test_model_dcd.py); model/eye.py's pd_eye takes it (eye_details(..., lane_edges=True)).

| corner | model with dcd (mV / UI) | width: model - lane |
|---|---|---|
| tt | 359.2 / 0.8859 | +0.91 ps |
| ss | 190.4 / 0.7244 | +0.45 ps |
| ff | 452.1 / 0.9501 | +1.01 ps |
| ss, wires x2 | 187.1 / 0.7131 | +0.84 ps |

### 2. The shared supply's droop moving the DQ edges (found: a small part)

Cause: the lane's seventeen drivers share pdn_tx; the characterisation's front deck has three on
it. The droop at an edge lies between none and its worst (model.supply: 11.6 / 8.4 / 16.8 mV), and
tx_drv's delay moves with its supply. The fit's dq_ps_per_mv (-0.126 / -0.202 / -0.076 / -0.257
ps/mV) is the whole DQ path, mostly the serialiser on its own (ideal) supply in the lane; tx_drv's
part, from the pad pulse's middle at vdd and vdd - 35 mV in the fit's own front decks (the launch is
timed at dout and the channel is passive), is -0.041 / -0.060 / -0.026 / -0.061 ps/mV (rx_amp's
output moved by the same within 0.004 ps/mV), so J_droop = |s_drv| x droop_worst = 0.47 / 0.51 /
0.43 / 0.51 ps.

Change: a new fit figure timing.drv_ps_per_mv (catrak.characterise, from the decks it runs
already); pd_eye takes each curve's worst over a window J wide (model.eye.window_worst), which
closes the width by J.

### 3. rx_amp's large-signal edges (the receiver's nonlinearity): there, but not in this eye

A scratch run of the characterisation's PRBS7 eye deck (the front deck, the lane's seed, neighbours
quiet, bench launches) against the model's waveform of the same 127 bits:

| corner | deck (mV / UI) | model, same bits (mV / UI) | rising / falling crossing, deck - model, from each edge's own dout crossing |
|---|---|---|---|
| tt | 392.4 / 0.9648 | 404.0 / 0.9688 | -0.31 / +0.24 ps |
| ss | 223.1 / 0.8906 | 234.8 / 0.9102 | -1.11 / +1.20 ps |
| ss, wires x2 | 223.6 / 0.8906 | 233.2 / 0.9102 | -1.01 / +1.23 ps |

So at ss the transistors' rising crossings come about 1.1 ps earlier and their falling ones 1.2 ps
later than the pulse model's (tx_drv and rx_amp are faster one way), and the model's same-bit eye
is 11 mV taller. Put into the peak-distortion eye as a polarity offset of the edges, it moved the
eye by less than 0.1 ps (0.8370 to 0.8364 UI at ss): the eye reads min 1 - max 0 without a fixed
threshold, and a rising edge early with a falling edge late moves the 1s' and the 0s' curves
opposite ways, so their crossing hardly moves. Not kept. The height it leaves out (about 11 mV at
ss, 12 mV at tt, with the neighbours quiet) stays a known gap of the model's height; the
peak-distortion height is below the lane's at every corner all the same (below).

### 4. The samplers' kickback: not it

The fits' kickback at a sampling instant is 0.47 / 0.30 / 0.20 mV (tt / ss / ss with doubled
wires), and the eye deck above, whose samplers are clocked, agrees in width with the model of the
same bits to 0.3 ps at tt. Not a width term at these figures.

### 5. The serialiser's edges by polarity and history (found: the rest)

Cause: the 1010 deck times one kind of dout edge per polarity (rising on clk6g rising, falling on
clk6g falling). A scratch deck at ss with PRBS7 words into tx_ser8 (as in the lane: PWL words
through kit BUFx2, the kit's .sp BUFx4, tx_drv and the channel on dout) put the dout edges, against
their circular-mean grid, at -4.31 / -3.64 ps (kind 0 rising / falling) and +3.54 / +2.31 ps
(kind 1), each within 0.2 to 0.47 ps peak to peak: 8.21 ps in all against 2 dcd = 6.68 ps (tt:
4.00 against 2.71 ps). Two decks fed 00110011 and 01100110 (edges of one kind, both polarities)
gave the same shape at ss (within 0.3 ps) but at ss with doubled wires a rising edge on clk6g
rising 1.0 ps later than the 1010 deck's: the edges depend on the history, which only a PRBS7 run
holds, so those two decks were dropped for the PRBS7 one.

Change: the characterisation's ser deck (bench/char_ser.sp: the tx deck with the DQ's tx_ser8 fed
PRBS7 words beside the strobe's; `--ser`, not in the default set): tx.dout_edge_ps, each group's
middle and the largest spread within a group (catrak.characterise.ser_edges, analyse_ser, which
also checks dout's bits against the words). The model places each edge at e[kind][polarity]
against the fit's DQ grid and adds the spread to the window J (model.receiver.serialiser_edges_ps,
model.eye). The ser deck at ss, run with each fit's header and cells (scratch runs of the deck, not
a characterisation): groups' middles 58.62 / 59.40 ps after clk6g rising, 60.36 / 59.16 ps after
clk6g falling (rising / falling dout edges), spread 0.46 ps; at ss with doubled wires the kind-0
falling edges spread over 4.11 ps (82.35 / 84.29, 83.80 / 82.64 ps); tt spread 0.35 ps, ff 0.31 ps.

Why it is not in the default set: it costs 649 CPU s at ss on a loaded machine (48 361 iterations:
two serialisers, six tx_drv and two channels), and at ff, whose operating point failed so that it
started from the latches' states, the dout bits differed from the words in 7 of 133 (all in the
first 70 bits of the window), which fails the deck as it must; the cause is not found. The ff
figure below reads its last 55 bits only (a scratch reading with the window moved to 9.5 ns,
whose bits all matched).

## Figures after (pd_eye, lane figures as above)

With every term (the ser deck's table and spread, the droop's J; fits plus the two figures, made
as above):

| corner | model (mV / UI) | J = S_ser + J_droop | height: model - lane, agreement | width: model - lane, agreement |
|---|---|---|---|---|
| tt | 358.0 / 0.8684 | 0.35 + 0.47 ps | -35.8 mV, 9.08 % | -0.55 ps, 0.76 % |
| ss | 189.1 / 0.7102 | 0.46 + 0.51 ps | -7.4 mV, 3.78 % | -0.73 ps, 1.22 % |
| ff | 451.2 / 0.9381 | 0.31 + 0.43 ps | -35.3 mV, 7.26 % | +0.01 ps, 0.01 % |
| ss, wires x2 | 183.8 / 0.6822 | 4.11 + 0.51 ps | -12.3 mV, 6.26 % | -1.74 ps, 2.96 % |

With the default characterisation (no ser deck: dcd from the 1010 figures and the droop's J, the
figures a sign-off run would give once its fit has timing.drv_ps_per_mv):

| corner | model (mV / UI) | height agreement | width: model - lane, agreement |
|---|---|---|---|
| tt | 359.0 / 0.8799 | 8.85 % | +0.41 ps, 0.56 % |
| ss | 190.2 / 0.7184 | 3.22 % | -0.05 ps, 0.08 % |
| ff | 451.9 / 0.9441 | 7.11 % | +0.51 ps, 0.66 % |
| ss, wires x2 | 186.8 / 0.7071 | 4.73 % | +0.34 ps, 0.58 % |

So without the ser deck the eye is still 0.3 to 0.5 ps wider than the lane's at tt, ff and ss with
doubled wires: the serialiser's polarity and history terms of section 5, which the 1010 deck
cannot see. That is under the lane's own resolution (its eye reads 64 delays a UI, 1.3 ps apart),
but it is not a bound. Every agreement row is well inside the specification's 20 % either way.
The heights are below the lane's at every corner (at ss by 6.3 to 7.4 mV); the model's same-bit
height is 11 to 12 mV above the transistors' with quiet neighbours (section 3), a gap the
peak-distortion's worst patterns cover here but do not remove.

## Training

`python3 -m catrak.train --fit FIT --out DIR --corner C` on the four fits before the change (the
tree as it was) and after it (on the fits with the two new figures): the same codes at every
corner, all sixteen bits' trims and cal codes and every step passed (bit 0: dline 65 / 46 / 57 /
19, trims 15 / 15, cal 8 / 6 / 7 / 9 at tt / ss / ff / ss with doubled wires; 6.065 us). The Slice, which
the training runs against, reads the uniform eye (eye_details's default) for its centre and its
crosstalk alignment: each sampler takes one kind of bit, whose own eye centre the even/odd
distortion leaves in place, and the detector's edge already takes the distortion
(model/slice.py). model.ber and model.budget read the same default as they were made here; they
now take the serialiser's edges as well (the note on the model's timing margin with the lane's own
terms, section on the serialiser's edges).
