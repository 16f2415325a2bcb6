# Characterisation: the lane's timing from segment decks

How catrak.characterise gets `timing.eye_minus_cki_ps` (the DQ eye centre at outp - outn minus the
even sampler's cki rising edge at one delay-line code c0) and the paths' change with the supply,
without a whole lane run.

## Segments

All three decks start at the same kind of pin, so what each leaves out is the same in all of them:

| deck | from | to | what it carries |
|---|---|---|---|
| tx (bench/char_tx.sp) | clk6g (kit BUFx4 behind 50 ohm, as the lane) | douts of tx_ser8 fed 1010 | d_r, d_f: a clk6g edge to the dout edge it launches (rising, falling); t_high: clk6g's high time |
| front (bench/char_front.sp) | dout driven by a kit BUFx2 | outp - outn | the victim pulse and its middle at half peak, e |
| strobe (bench/char_strobe.sp) | douts driven by a kit BUFx2 (1010) | cki, ckib, ckq (bench/rx_dqs_path.sp, the lane's strobe receiver) | s: cki rising after douts rising (modulo the 6 GHz period) |

The DQ serialiser sends its bits on both clk6g edges, so its bit grid at dout lies
g = (d_r + t_high + d_f - UI)/2 after a clk6g rising edge (the uniform grid that best fits bits
starting at d_r and t_high + d_f). The strobe's rising edges (d0 = 1 leaves on clk6g rising) lie d_r
after it. Then

    eye_minus_cki = wrap_UI( g + e - d_r - s )        (positive: cki early)

Both front and strobe decks launch from the same kit buffer, so its edge shape (against tx_ser8's
own 4-fin output inverter) acts alike on both paths; the tx deck supplies the serialiser's part.
Each deck's blocks carry their next stage: the front deck's rx_amp drives both rx_sa (clocked at
6 GHz by dqs_dist) and the slicer, as in bench/rx_dq_path.sp; the demuxes and the detector behind
the samplers' latches and the slicer are stood in for by their input capacitance there (they would
add 579 devices and do not load outp/outn). Checked once at tt (build/C/dqpath, the lane's cells of
08:04): the same pulse deck with bench/rx_dq_path.sp in full gave the pulse's middle 0.07 ps
earlier, its peak 0.36 % lower, the same settled levels within 0.01 mV, and the pulses differ by
0.7 mV rms (10.8 mV at most, on the kickback spikes), at 167 s of ngspice against 58 s. The strobe deck is the lane's strobe receiver subcircuit
with the clock pins of both rx_sa and rx_pcpd on cki, ckib and ckq (since notes/char-deck-cells.md those
clock pins' blocks, the receiver's delay line and its dummy samplers' trims are the parts of their cells
that the strobe's nodes see, and the tx deck's serialiser is its 1010 part).

## The eye centre: pulse middle against a PRBS7 eye

The eye centre e is taken as the middle of the victim pulse at half its peak. Checked with the PRBS7
eye deck (`--eye`: the front deck sending 143 bits of the lane's PRBS7, the eye measured with
catrak/eye.py's definition at 256 steps a UI over one whole period after a 12-bit lead-in):

| corner | PRBS7 eye centre after dout (ps) | pulse middle (ps) | difference | run |
|---|---|---|---|---|
| tt | 117.84 | 117.99 | -0.15 | build/C/tt2 |
| ss | 137.21 | 137.25 | -0.05 | build/C/ss1 |
| ff | 102.86 | 103.14 | -0.28 | build/C/ff1 |

So the default run leaves the eye deck out (it is the longest deck: 100 to 170 s of ngspice).

## Figures at code 69 (the lane's fixed code), PRBS7 eye deck on

| corner | eye_minus_cki (ps) | eye_minus_ckib (ps) | dq_ps_per_mv | dqs_ps_per_mv | cki duty error (ps) |
|---|---|---|---|---|---|
| tt | +5.74 | +6.88 | -0.122 | -0.666 | -1.8 |
| ss | +36.92 | -39.00 | -0.191 | -1.030 | -10.6 |
| ff | -1.78 | -0.96 | -0.076 | -0.403 | +0.1 |

At ss the strobe's high time shrinks from 84.3 ps at douts to 72.7 ps at cki: -3.1 ps in tx_drv
(pad at its mid-swing), -2.4 ps in rx_amp (vref against the pad's slow 1010 edges), -2.7 ps in
dqs_buf, -1.7 ps in rx_dline and -1.8 ps in dqs_dist (same run). ckib then rises 75.9 ps after
cki instead of 83.3 ps, so the odd sampler sits 7.4 ps earlier in its bit than the even one.

## Fits of record (one cells file, 08:39 working tree, sha1 3f1c9356...)

`python3 -m catrak.characterise` at tt (build/C/tt/fit.json) and the same cells file at ss and ff
(build/C/ss/fit.json, build/C/ff_snap/fit.json), code 69, pulse-middle eye centre:

| corner | eye_minus_cki | eye_minus_ckib | sample_offset | dq_ps_per_mv | dqs_ps_per_mv | cki duty error |
|---|---|---|---|---|---|---|
| tt | +5.03 | +6.17 | -5.60 | -0.119 | -0.647 | -1.79 |
| ss | +37.01 | -40.91 | -39.72 | -0.185 | -1.059 | -8.62 |
| ff | -2.80 | -2.06 | +2.43 | -0.072 | -0.381 | +0.15 |

Cost of a whole run (jobs = 2, on a shared 8-core machine; wall / all ngspice CPU): tt 785 s /
1051 s, ss 735 s / 1182 s, ff 638 s / 1171 s. Of that, this module's own seven decks take 2 to 3
minutes of wall (about 250 to 330 s of ngspice); the delay-line sweep 160 to 320 s, the sampler's
trip table 100 to 175 s and the detector's figures 160 to 205 s of wall. The 5 minutes aimed at are
not met by the whole run.

## Accuracy against a lane run

The lane run at tt of 08:05 (build/G/tt: the lane's own cells file of 08:04, code 69, trims 16,
cal 8, fifteen neighbours switching, 268 bits compared, 0 errors) printed sample_offset_ps = -4.70
(the mean of cki's and ckib's rising edges minus the eye centre). From its lane.txt, cki alone sits
4.75 ps before the eye centre and ckib 4.71 ps before it (mean over 73 edges of each run after
2.5 ns; the edges spread over about 9 ps peak to peak with the neighbours switching).

These decks on the same header and cells file (build/C/vsG_tt, --eye):

| figure | decks | lane | decks - lane |
|---|---|---|---|
| eye_minus_cki (ps) | +4.90 (eye deck), +5.03 (pulse middle) | +4.75 | +0.15, +0.28 |
| eye_minus_ckib (ps) | +5.55 | +4.71 | +0.84 |
| sample_offset_ps | -5.22 (eye deck), -5.35 (pulse middle) | -4.70 | -0.52, -0.65 |
| tx clk_to_dout (ps) | 40.35 | 40.33 (the lane's TX timing deck) | +0.02 |

So the segments add up to the lane's geometry within 0.3 ps for cki and 0.9 ps for ckib at tt. Not
compared at ss or ff (no lane run there yet when this was written). The strobe's edges in the lane
move cycle to cycle with the neighbours' crosstalk on the strobe line (about 9 ps peak to peak at
cki); the timing decks have quiet neighbours, so the fit's dqs_tie_pp_ps (0.04 ps) holds none of
it: the crosstalk pulses (pulse.xtalk_mv, same line) carry it to the model.

## Not done

- Temperature: dq_ps_per_c and dqs_ps_per_c are null in the fits of record. `--temp-step 25` runs
  the tx, strobe and short front decks again at a second temperature (about 60 s more wall with
  two jobs): at tt, 25 -> 50 C, it gave dq_ps_per_c = +0.067 and dqs_ps_per_c = +0.365 ps/C
  (build/C/tt_temp, a partial run on the 09:25 working tree's cells).
- Crosstalk and the supply network's noise from the fifteen switching neighbours are not in the
  timing decks (neighbours quiet); the fit's xtalk pulses carry the crosstalk to the model.
- The decks run at one code (c0); other codes come from the delay line's sweep.
