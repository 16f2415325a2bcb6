# Catrak

Catrak is a data slice for an accelerator's stacked-memory read port on a silicon interposer, in
the style of HBM: one DQ bit and its forwarded strobe (DQS) at 12 Gb/s NRZ, single-ended and low
swing, in ASAP7 FinFETs at 0.7 V ±5 %, 0 to 100 °C, pre-layout on the kit's predictive models.
Its receiver runs at half rate on the strobe. Its special technique is a pulse-to-charge baud-rate
phase detector (`rx_pcpd`): during one UI of the strobe (DQS_I high) it charges two capacitors, one
before and one after the DQ edge, and a small sampler compares them. A self-tracking loop in the
logic sums the sixteen bits' detector votes and steps the strobe's delay line; each detector's
offset is calibrated at the eye centre that the training's eye scan finds, by a binary search of its
4-bit cal code until its votes balance. Sixteen DQ bits share one
strobe: its distribution (`rx_dqs_spine`: a root inverter, a trunk and four drivers a phase along
the sixteen bits' spine) brings it to every bit, and each bit's read deskew (`rx_dskw`, a 6-bit
delay on both strobe phases in front of the bit's `dqs_dist`) is set by the training's per-bit
step, so that every bit samples at its own eye centre. In ngspice the lane is one bit and its
strobe in transistors, with the distribution whole and its fifteen other taps loaded by their
deskew cells' input, and fifteen more bits as bench drivers on the same supply network; the
sixteen-bit bench (`catrak.strobe16`) simulates the distribution with all sixteen deskew cells and
dqs_dist at the codes the logic trained.

## Block diagram

```
 SystemVerilog (d_cosim)  tx_ser8           tx_drv         ch_end   ch_line3mm   ch_end   rx_term
 tx_prbs8 d0..d7 --> [8:1 serialiser] --> [40 ohm SST] --> [bump, pad] == 3 mm == [pad, bump] --+--> 50 ohm
 clk1g5 <------------ [/2 /2 dividers] <-- clk6g            two coupled neighbours             |
                                                                                                v
        vref --> rx_amp (PMOS pair, single-ended in, differential out: outp - outn)
                   |--> rx_sa even (cki rise)  --> rx_dmx4 --> last 2:1 --+--> 16 b at 750 MHz
                   |--> rx_sa odd  (ckib rise) --> rx_dmx4 --> last 2:1 --+    (word FIFO into the logic's clock)
                   |    rst --> rx_rstsync (on ckib) --> both rx_dmx4's dividers: the frames fixed by construction
                   |    (sixteen bits: rx_rstfan's one synchroniser at the strobe's root, its request to each
                   |    bit's rx_rstsync, every bit released on the same ckib edge; the rstfan bench)
                   '--> dqs_buf as slicer --> rx_pcpd (window: DQS_I high) --> up (votes)
 strobe: tx_dqs (tx_ser8's clock path and last stage, 1010) -> tx_drv -> the same channel
         -> rx_term -> rx_amp (+ two dummy rx_sa) -> dqs_buf -> rx_dline (7-bit code) -> dqs_i, dqs_q
         -> rx_dqs_spine (root inverter, 40 um trunk, four drivers a phase; sixteen taps at 10 um pitch)
         -> each bit: rx_dskw (6-bit read deskew, both phases) -> dqs_dist -> cki, ckib, ckq
 logic (rtl/, 750 MHz): registers, training sequencer (trim search, eye scan, per-bit read deskew
         by parallel searches at the common eye's edges and a second scan, detector cal by search
         at the eye centre, tracking until a lock, a re-centre of the read FIFO, PRBS verify with
         tracking on; retrain, abort, sticky errors), PRBS7 checkers, tracking accumulator -> trim,
         delay-line code, cal codes, sixteen deskew codes;
         catrak_top: the sixteen bits' last 2:1 and one four-word read FIFO (rtl/catrak_crossing.sv):
         a read point re-centred once the strobe runs, at each training's entry and before VERIFY,
         800 ps of drift each way,
         a lost word flagged in ERR bit 4
 sixteen drivers share pdn_tx (bump and grid, series R and L); fifteen are bench drivers with
 their own PRBS7 seeds, launched in step with the TX clock, four on the DQ and DQS lines' neighbours
```

## Results

Figures of the release run of commit ce5d748, `signoff run signoff/catrak.toml --release` on a
clean clone (section "The release run"), which reached SIGNOFF PASS. `docs/datasheet.md` holds
every row at tt, ss and ff with its limit, its source and its run, the energy by block, the
training, the tracking loop, the doubled wire loads, the word alignment, each block's
characterisation and what is not met: `make datasheet` writes it from a sign-off run's own files
(the committed one from that run).

The whole `.ci/run` of commit f6d76f3 (section "The whole run of f6d76f3": the logic's RECENTRE
register and its re-centre at each training's entry, the model's loop latency of 12 cycles, the
characterisation's cuts, the doubled-wire lane as one run, every bench on its own results) reached
SIGNOFF PASS with every figure of this table equal to the release run's but those marked "f6d76f3"
below: agree_height and agree_width at ss (the model's fit), track_ramp (latency 12), the
doubled-wire lane's eye (one run of 128 bits) and the flow's slacks (the logic changed).

**The whole `.ci/run` of commit fcb6526** (the delay line mended for a code step while the strobe
runs, the dline_live bench, the lane's delay-line code dithering at its trained code, the flow's
OpenMP threads waiting passively; clean clone, `../shared` beside it, empty HOME, CI=true, nothing
else running) reached **SIGNOFF PASS**: spec 49 of 49 items in 2,617 s, faults 4 of 4 in 325 s,
813 tests passed beside them, the whole run 2,944 s (section "The whole run of fcb6526").
`docs/datasheet.md` is generated from that run (`make datasheet RUN=build/signoff/catrak
RUN_COMMIT=fcb6526`). Its figures where they differ from the table below (which stays the release
run's of ce5d748; the lanes transistors, 256 bits at tt, ss and ff, 128 with doubled wires): the
trained delay codes 60 / 31 / 66 (24 with doubled wires), each dithering to the next code, cal 6 / 7
/ 6 (9), the lane bit's deskew codes 30 / 31 / 33 (32); eye_height_ss / eye_width_ss 202.85 mV /
0.7188 UI (197.64 mV / 0.7344 UI with doubled wires); lock_error 1.23 / 2.26 / 4.55 ps (not
measured with doubled wires: the detector's votes there gave no lock point, lock_error_dv 14.67 ps);
energy_tt 0.3323 pJ/b; dline_step 1.92 / 2.93 / 1.30 ps and dline_range_ff 138.27 ps (the line's
stronger shadows); agree_height 8.57 / 6.21 / 6.88 %, agree_width 0.56 / 0.02 / 0.71 %; track_ramp
0.061 / 0.077 / 0.041 UI; training_time 11.7 us; the flow's setup +0.0326 / +0.2408 ns and hold
+0.0483 / +0.0212 ns, 0 violations (ae1549f's to the last digit); **timing_margin_1e12 (stretch)
0.703 / 0.464 / 0.813 UI**; the lane's own margin with its measured strobe TIE and lock error
(lane.timing_margin_ui) **0.691 / 0.384 / 0.701 UI**, 0.044 UI with doubled wires
(signoff/pending wl2_timing_margin). The lane's interleave diagnostic printed merge_errors 55 / 56 /
55 at tt / ss / ff in that run, its window cutting the two demuxes a word apart; with the streams
paired by read time (this tree) the same waveforms give 0 (notes/lane-merge-window.md). The
project's rows in that run:

| row (the project's) | limit | tt | ss | ff | ss, doubled wires | source | status |
|---|---|---|---|---|---|---|---|
| lane_dither: delay-line code steps in the compared bits (trained code and the next) | >= 18 at tt, ss, ff | 18 | 18 | 18 | 9 (one run; printed, no row) | lane, transistors | met |
| dline_live_move: largest cki or ckib edge move at a one-code step while the strobe runs (ps) | <= 4 | 1.92 | 3.59 | 1.30 | | dline_live, transistors (18 steps) | met |
| dline_live_edges / dline_live_steps | 0 / >= 18 | 0 / 18 | 0 / 18 | 0 / 18 | | dline_live, transistors | met |
| dskw_residual: worst bit's sampling instant against its own eye centre less the lane bit's (ps) | <= 3 (<= 5 with doubled wires, stretch) | 1.708 | 1.500 | 1.844 | 1.474 | strobe16, transistors, the logic's codes | met |
| dskw_step_tt / _ss / _ff / _wl2: largest deskew step (ps) | <= 0.63 / 0.95 / 0.43 / 0.95 (0.44 at ff in that run) | 0.458 | 0.676 | 0.361 | 0.909 | dskw, transistors | met |
| dskw_range_tt (ps) | >= 20 at tt | 24.8 | | | | dskw, transistors | met |
| dskw_monotonic / dskw_iq_skew | 0 / <= 0.3 ps | 0 / 0.0008 | 0 / 0.0052 | 0 / 0.0005 | 0 / 0.0272 | dskw, transistors | met |
| crossing_clk_skew: the largest demux clock skew between two of the sixteen bits that any deskew codes could give (ps) | <= 100 | 25.2 | 36.3 | 19.0 | | model (arrival spread plus the deskew's range) | met |
| rstfan_release / removal / recovery (ps) | 0 / >= 0 / >= 0 | 0 / 12.57 / 69.36 | 0 / 18.11 / 63.19 | 0 / 9.52 / 72.81 | 0 / 24.18 / 54.20 (stretch) | rstfan, transistors | met |
| track_ramp_ss, dline_monotonic_tt (the locked rows at one corner, for the faults) | as locked | dline 0 | track 0.077 | | | model, dline | met |

Earlier runs, in the order of the table below:

| row (specification) | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| prbs_tt, prbs_corners: PRBS7 errors, 15 neighbours switching | 0 | 0 in 256 bits | 0 in 256 bits | 0 in 256 bits | lane, transistors; counted on the RTL last 2:1's 16-bit words (one instance; only the bit latency is searched, as the logic's PRBS checker does; the analysis's own interleave of the two demuxes' bits is printed apart as merge_errors / merge_bits, 0 at each corner) | met by signoff's figure |
| prbs_bits | >= 254 | 256 | 256 | 256 | lane, transistors (16 words in two runs) | met |
| lane_rate (Gb/s) / lane_neighbours | >= 12 / >= 15 | 12 / 15 | 12 / 15 | 12 / 15 | lane, transistors | met |
| eye_height_ss at the sampler input (mV) | >= 60 at ss | 393.0 | **197.5** | 486.5 | lane, transistors | met |
| eye_width_ss (UI) | >= 0.5 at ss | 0.875 | **0.719** | 0.938 | lane, transistors | met |
| lock_error: detector lock point after calibration, where its votes balance (ps) | <= 7 | 2.79 | 3.32 | 1.71 | lane, transistors, codes trained by the logic's calibration by search on the model | met (the TX clock's BUFx4 from the kit's .sp: notes/lane-kit-buffer-lock-ss.md) |
| pd_d0_level (the project's row): windows whose d0 missed the DQ edge one UI before the window's | 0 | 0 | 0 | 0 | detector's vote deck, transistors | met |
| pd_vote_cal (the project's row): cal steps read from up against those from v(cm) - v(cp) (ps) | <= 2 | 1.72 | 1.94 | 0.23 | detector's vote deck, transistors | met (at ss within 0.06 ps of its limit; the same deck with other cycles beside it read 3.01 ps: notes/rx_pcpd-d0-previous-edge.md) |
| rstfan_release / rstfan_removal / rstfan_recovery (the project's rows): the sixteen bits' reset release | 0 checks / >= 0 ps / >= 0 ps | 0 / 12.56 / 69.17 | 0 / 18.11 / 62.45 | 0 / 9.53 / 72.51 | rstfan, transistors (sixteen dqs_dist and rx_rstsync, 32 rx_dmx4) | met; with every wire load doubled at ss (stretch) 0 failed checks |
| energy_tt (pJ/b) | <= 0.7 at tt | **0.324** | 0.258 | 0.420 | lane, transistors | met |
| energy_stretch (pJ/b, stretch) | <= 0.5 at tt | **0.324** | | | lane, transistors | met |
| agree_height: model against transistors (%) | <= 20 | 8.67 | 3.71 (f6d76f3: 3.67) | 7.10 | lane + model | met (the model's eye is lower than the lane's at every corner) |
| agree_width (%) | <= 20 | 0.56 | 0.05 (f6d76f3: 0.02) | 0.71 | lane + model | met (the model's eye 0.8799 / 0.7184 / 0.9441 UI: 0.41 ps wider than the lane's at tt and 0.55 ps at ff, within the lane's 1.3 ps reading step; signoff/pending, model_eye_bound) |
| training_time (us, printed) | | 6.475 | 6.475 | 6.475 | logic on the model (trim, scan, cal by search, track to a lock, re-centre the read FIFO, verify) | printed |
| sampler_offset after trim, worst of 32 seeds (mV) | <= 12 | 4.0 | 4.0 | 5.0 | sampler_mc, transistors | met |
| sampler_samples / sampler_sigma | >= 30 / >= 30 mV | 32 / 30 | 32 / 30 | 32 / 30 | sampler_mc | met |
| dline_step (ps) | <= 4 | 1.90 | 2.85 | 1.35 | dline, transistors, 128 codes | met |
| dline_range_ff (ps) | >= 120 at ff | | | **132.5** | dline, transistors | met |
| dline_monotonic (reversals) | 0 | 0 | 0 | 0 | dline, transistors | met |
| track_ramp: sampling point under 5 %/us ramp, tracking on (UI) | <= 0.15 | 0.112 (f6d76f3: 0.120) | 0.127 (f6d76f3: 0.115) | 0.098 (f6d76f3: 0.098) | model (loop latency 11 cycles with the read FIFO in the release run; f6d76f3's model takes 12, the read FIFO's worst after the strobe's drift, rtl/catrak_logic.sv, and on the synthetic fits gives 0.085 / 0.115 / 0.090 at 12 against 0.090 / 0.109 / 0.089 at 11; its slew limit 309 / 500 / 199 ps/us, one delay-line step each 4 cycles at most: track_slew_ps_per_us) | met |
| track_off (UI, printed) | | 0.278 | 0.405 | 0.200 | model | printed |
| ramp_rate (%/us) | >= 5 | 5 | 5 | 5 | model | met |
| timing_margin_1e12 (UI, stretch) | >= 0.25 | 0.604 | 0.331 | 0.774 | model estimate: the strobe line's crosstalk, the model's own lock error and the serialiser's even/odd distortion in it | met |
| the lane's own 1e-12 margin with its measured strobe jitter and lock error (UI, printed; no row) | | 0.585 | 0.288 | 0.744 | lane waveforms + model (lane.timing_margin_ui; strobe TIE 9.86 / 15.64 / 5.90 ps pp, the model's 10.90 / 16.16 / 5.34) | printed |
| wl2_errors / wl2_eye_height / wl2_eye_width (stretch, ss, every wire load doubled) | 0 / >= 60 mV / >= 0.5 UI | | 0 in 256 / 196.1 mV / 0.703 UI (f6d76f3, one run: 0 in 128 / 200.5 mV / 0.734 UI) | | lane, transistors | met (f6d76f3's one run, one PRBS7 phase with the neighbours' data at one alignment, reads the eye 4.4 mV taller and 0.031 UI wider than the release run's two: its second phase closed the eye further); every training step passed there (delay code 19, cal 9) and the lock point is 0.99 ps from the eye centre (no row reads it); the model's own margin there is 0.197 UI (signoff/pending, wl2_timing_margin) |
| channel_loss at 6 GHz (dB) / channel_rc / channel_pulse (%) | 2.45..2.55 / >= 1 / <= 5 | 2.494 / 1.70 / 0.029 | | | channel model | met |
| logic_bench: failing cases / logic_reset: unknown outputs | 0 / 0 | 0 of 62 / 0 | | | logic, Icarus + cocotb | met |
| flow_routed, flow_derate, flow_setup/hold_ss/ff | 0 / >= 5 % / >= 0 ns | 0 / 5 / setup +0.0396 (ss), +0.2425 (ff) / hold +0.0474 (ss), +0.0199 (ff); f6d76f3: 0 / 5 / +0.0339, +0.2422 / +0.0453, +0.0203 | | | flow (the kit's stock OpenROAD flow on catrak_top, four threads in the release run, eight in f6d76f3's; the routed design timed at ss and at ff with a 5 % derate) | met |

Only `SIGNOFF PASS` from `signoff run signoff/catrak.toml` is signed off. The release run of
ce5d748 reached it, its last line `SIGNOFF PASS catrak: 3 passed; not applicable: logic, liberty,
arcs, reference, rebuilt, goals`: every one of the 35 items (the specification's rows and the
project's own) met, and 4 of 4 planted faults caught, the layout's among them
(tests/faults/flow_route_end_iteration.patch, which reruns the flow and so runs with `--release`
only: 538 route violations). Its open items, none of them a sign-off item, were the rows of
`signoff/pending` then. Today's rows (after the whole .ci/run of fcb6526): the time of the whole
run, of the flow and of a characterisation; a part not built (a transistor deserialiser for the
detector's up); the model's eye wider than the lane's by less than one reading step at tt and ff;
the timing margin with doubled wires (0.101 UI model, 0.044 UI lane); the strobe path's duty error;
and the reset release's window against each bit's read deskew (found by analysis, not simulated).
None of them has the locked file's `out_of_reach` record, so
by the specification's own words no release is cut while they stand. What the design assumes and no bench simulates
(sampler noise, the strobe receiver's offset, temperature drift, the detector's d0 band, the kit's
.cdl buffers in block benches, how the word crossing is timed) is in notes/assumed.txt, which the
datasheet shows as "Assumed and not simulated".

The table's figures come from the release run of commit ce5d748 on a clean clone (section "The
release run"); every one of them equals that of the whole `.ci/run` of d7d9150, the same design.
Transistor figures are pre-layout schematic cells in ngspice
45 with the ASAP7 cards. The lane at each corner ran its whole pipeline: block characterisation
(`catrak.characterise`), the SystemVerilog training against the model of those blocks
(`catrak.train`, Icarus and cocotb), then the transistor lane with the codes the logic found, as two
parallel runs at two PRBS7 phases after 2.5 ns of settling each.

The lane's TX clock and serialiser supplies, which its eye width and lock point depend on: the
6 GHz clock clk6g comes from an ideal 50 % bench source (15 ps edges) behind 50 ohm through one kit
BUFx4 taken from the kit's SPICE netlist (`asap7sc7p5t_28_R.sp`, the layout's extraction, as
signoff takes for benches of kind models; `BUFx4_ASAP7_75t_R_sp`), in the lane and in the
characterisation's TX decks alike. The RTL streams' and the fifteen bench drivers' BUFx2 stay on
the schematic netlist (.cdl): fifteen extracted copies stalled ngspice (notes/lane-kit-buffer-pex.md;
notes/assumed.txt, kit_buffer_cdl). tx_ser8 and tx_dqs run from their own ideal supplies (Vser and Vsers at
vdd), not from pdn_tx, which feeds the drivers. The serialiser's last 2:1 makes the even and odd
bits as long as clk6g's high and low halves; with the .sp buffer at ss the bits launched on the
rising edge are about 3.3 ps longer than a UI at dout, and the same at the receiver amplifier's
output (a check on a copy of the tree, notes/lane-kit-buffer-lock-ss.md). The detector sees only
the edges from an even to an odd bit, so the model carries this alternation from the
characterisation and the training on the model absorbs it; a clock whose duty differs from the
characterisation's by x ps moves the lock point by about x/2 ps (`lock_ps_per_duty_ps`, printed by
the lane and the model bench from the model).

Other figures of the same run (the release run of ce5d748):
- Trained codes (bit 0, the lane's own bit): delay-line code 64 / 45 / 57 (tt / ss / ff), sampler
  trims 15 / 15, cal 7 / 6 / 7; every training step (trim, scan, cal, track, verify) passed at
  every corner, 6.475 us of 750 MHz (4,856 cycles).
- The loop moves the strobe until the detector's votes balance: by -2.28 / +4.99 / -1.35 ps at
  tt / ss / ff (pd_vote_shift_ps), so the lock point is -2.79 / +3.32 / -1.71 ps from the lane's
  eye centre; read from the capacitor differences alone (the diagnostic lock_point_dv_ps) it is
  -2.97 / +4.08 / -1.52 ps, and every vote agreed with its difference (pd_sign_agree 1.00).
- The odd word's capture in rx_last2to1 (both words on clkout's falling edge): setup 219.6 /
  202.3 / 230.5 ps and hold 433.3 / 443.9 / 427.0 ps at tt / ss / ff (182.5 / 459.6 ps at ss with
  doubled wires).
- The model's peak-distortion eye (both coupled neighbours at their worst alignment, the supply's
  worst droop, the serialiser's even/odd bits): 358.95 mV / 0.8799 UI, 190.17 mV / 0.7184 UI,
  451.93 mV / 0.9441 UI; lower than the lane's at every corner, and wider by 0.41 ps at tt and
  0.55 ps at ff (signoff/pending, model_eye_bound).
- The strobe transmitter (tx_dqs) against the data serialiser, both fed 1010 from one clock
  buffer (the lane's TX timing deck, with the .sp clock buffer): 0.014 / -0.002 / 0.016 ps at
  worst at tt / ss / ff (dqs_tx_minus_dq_tx_worst_ps; -0.022 ps with doubled wires).
- Sampler raw offset sigma (32 seeds): 10.76 / 11.13 / 10.70 mV; no trim failed.
- The BER estimate and the timing margin assume 0.3 ps rms random jitter and 1 mV rms sampler
  noise (ngspice's devices are silent in transient), with the deterministic jitter of the fit
  (duty error, strobe TIE, supply droop); a rate from the model is an estimate. A short run proves
  no low error rate: the lane compares 256 bits at each corner.
- In the lane, with the fifteen neighbours switching, the samplers' clock edges have a TIE of
  9.86 / 15.64 / 5.90 ps peak to peak (2.21 / 3.35 / 1.33 ps rms) at tt / ss / ff, and 15.33 ps
  with every wire load doubled; its part correlated with the DQ edges at the samplers' input is
  0.08 / 0.00 / 0.00 ps rms, so nearly all of it counts. It is mostly the strobe line's crosstalk
  from its two coupled neighbours, which dqs_buf raises by 13 to 25 % (notes/dqs-lane-jitter.md,
  on the run of 3ffe42a). The model takes that crosstalk from the characterisation's strobe_xt
  deck (10.90 / 16.16 / 5.34 ps). The lane prints its own 1e-12 timing margin with its measured TIE
  and lock error (`lane.timing_margin_ui`): 0.585 / 0.288 / 0.744 UI (0.323 with doubled wires),
  against the model bench's timing_margin_1e12 of 0.604 / 0.331 / 0.774 UI.

### Sixteen bits on one strobe

The strobe's distribution and each bit's read deskew are blocks of their own, with benches; the
figures below are from runs by hand of this tree's cells (transistors, pre-layout; the commands
and the run of each in its cell's header and in notes/strobe16-deskew-bench.md), not from a
sign-off run:

- **rx_dqs_spine** (`python3 -m catrak.spine --corner C [--wirescale 2]`, behind rx_dline's
  output stage, sixteen dqs_dist on its taps): per phase a root inverter, a 40 um trunk to a
  split, two 20 um branches, and two drivers a half-spine, at 20 and 60 um, so that every tap is
  within 15 um of a driver. The sixteen cki arrive within 0.56 / 0.74 / 0.42 ps at tt / ss / ff
  and 1.26 ps at ss with every wire load doubled (a root-driven spine: 15.95 / 20.57 / 12.04 /
  34.02 ps; one driver at each half's centroid: 2.86 / 3.64 / 2.22 / 5.93 ps); it adds 31 ps at tt
  to the strobe's path, 0.048 ps/mV at tt, and 98 fJ a strobe cycle (a sixteenth of it counts in
  the lane's energy). The latest taps are bits 3, 4, 11 and 12; the lane's bit hangs on tap 3.
- **rx_dskw** (the deskew bench, `signoff sim signoff/catrak.toml dskw --corner C`): largest step
  0.458 / 0.676 / 0.361 ps (limits at most a third of rx_dline's largest step: 0.63 / 0.95 / 0.44 ps),
  0.909 ps at ss with doubled wires (0.95), range 24.8 / 35.7 / 18.7 / 48.5 ps, no reversal over
  the 64 codes at any corner, oq - oi within 0.03 ps of dqs_q - dqs_i.
- **The per-bit step of the training** (rtl/dskw_search.sv, DESKEW between the scan and the
  calibration): with every code at 32, the common eye scan's last and first passing codes; at the
  last, each bit's code is searched upward (steps of 4 codes, then two binary trials) for the
  largest that still passes, at the first downward for the smallest; the bit's code is their mean,
  then the scan again and the delay line to the new common eye's centre. A bit whose search
  reaches 63 or 1 is out of range and fails the step (DSKW_FAIL): the step takes up a spread of the
  sixteen bits' arrivals, earliest to latest, of about 11.7 / 16.9 / 8.9 ps at tt / ss / ff (30
  codes of rx_dskw from code 32, the shorter side, from the dskw bench's tables by hand), and the
  design allocates the bits' DQ skew within +-1.5 ps; the model budget's skew_3sigma_ps (3 sigma of
  an assumed 2 ps, 6 ps either way) is more than the step takes up at ff. Registers DSKW[i] (0x50 + i),
  TO_DSKW (0x45), DSKW_FAIL (0x46), STATUS [19:18]. Training now takes about 11.8 us (the logic on
  the model).
- **The sixteen-bit bench** (`python3 -m catrak.strobe16 --corner C`: the distribution, sixteen
  rx_dskw and sixteen dqs_dist in transistors; the logic's training on a fit holding the bench's
  own arrivals and deskew table; the deck again at the trained codes), in the whole .ci/run of
  f2fc421: each bit's sampling instant against its own eye centre, less the lane's bit's, at
  worst 1.707 / 1.500 / 1.842 ps at tt / ss / ff (row dskw_residual, 3 ps) and 1.474 ps at ss with
  doubled wires (5 ps, stretch); the arrival spread before the deskew 0.336 / 0.466 / 0.231 /
  0.874 ps, with the design's stated DQ skew of bump, line and pad (an allocation within +-1.5 ps,
  model/assumed.py) to take up besides; no bit out of range. The rstfan bench on the distribution
  in the same run: 0 failed checks at every corner and with doubled wires, removal 12.57 / 18.11 /
  9.52 / 24.18 ps, recovery 69.36 / 63.19 / 72.81 / 54.20 ps, the sixteen ckib within 0.71 / 0.94
  / 0.53 / 1.55 ps (15.7 / 19.9 / 12.0 / 33.2 ps behind the stand-in before).
- **What the longer strobe path costs**: the distribution's and the deskew's eight more inverting
  stages raised cki's duty error from -0.58 to +4.89 ps at ss (+2.76 / +2.14 ps at tt / ff, +13.4
  ps with doubled wires), which costs its own term and, through the odd samplers and the detector's
  window, the model's lock error (1.26 to 4.66 ps): the stretch row timing_margin_1e12 fell to
  0.201 UI at ss in the whole .ci/run of f2fc421 (0.332 in the release run). The strobe between its
  grounded shields (section "The strobe between grounded shields") raised it above its limit
  again. A root inverter at 13n/19p took the duty error out (-0.11 ps at ss; 0.533 UI at ss with
  the shields in the whole .ci/run of 88a2bda) but was not kept: the rstfan bench, whose bits have
  no rx_dskw, then lost the even dividers' first edge at ss with doubled wires (recovery 38.1
  ps). That bench and rx_rstfan's clock replica leave out each bit's deskew, whose delay moves the
  request's window at every bit (estimated hold at ff about 5 ps on the real path; not
  simulated): signoff/pending strobe_path_duty and rstfan_dskw_window, notes/strobe-path-duty.md.
- **The model** carries each bit's arrival, the deskew table and the stated DQ skew (fit keys
  bit_arrival_ps, dskw_delay_ps, dq_skew_ps, from the characterisation's part bits16). The model
  bench trains the read deskew first, as the logic does, and keeps its codes for every figure on
  its slice (the delay and cal codes, the lock error, the margins, the ramps), so that its bit
  runs at its trained code as the lane's does; it prints the residuals, the worst bit's 1e-12
  margin (model.timing_margin_worst_ui) beside the lane bit's, and the demux clocks' skew that the
  strobe path puts between the sixteen bits, against the word crossing's 100 ps
  (rtl/catrak_crossing.sv): at the trained codes (model.crossing_clk_skew_ps) and its bound at any
  codes, the arrival spread plus the deskew's whole range (the project's row crossing_clk_skew,
  model.crossing_clk_skew_bound_ps, at most 100 ps: 36.3 ps at ss by hand).

### The strobe between grounded shields

The strobe's line runs between two grounded shields (bench/lane.sp, triple 2; bench/ch_line3mm.sp,
"Strobe shields"): its two coupled neighbours are quiet lines of the same cross-section, with a
signal line's pads and bumps, held at the TX ground through 40 ohm and ended by rx_term at the RX
die, where they carried two of the fifteen neighbours' bits before; those two drivers now drive a
line pair of their own, so the supply network sees the same fifteen. The DQ line keeps its two
switching neighbours. Cost (estimates from the cross-section, not a layout): two more lines a
strobe, a slice of sixteen DQ and its strobe from 17 to 19 lines, 34 to 38 um of interposer width
(+12 %); as modelled two more bumps a strobe on each die (a shield tied to the stripline's ground
planes through vias needs none and is quieter). The model takes the strobe's crosstalk from the
characterisation's quiet strobe deck (no driven neighbour: its crosstalk term is 0); the DQ lines
beyond the shields are not in the three-line channel model (estimated at about 1 % of what the
adjacent DQ lines gave, at most 10 %: ch_line3mm's header).

| figure | tt | ss | ff | ss, doubled wires | run |
|---|---:|---:|---:|---:|---|
| strobe TIE at the samplers' clocks, ps p-p (lane.dqs_lane_tie_pp_ps): two switching neighbours | 9.86 | 15.64 | 5.90 | 15.33 | release run of ce5d748, lane, transistors |
| the same between the shields | 1.38 | 1.80 | 1.58 | 1.80 | whole .ci/run of ae1549f, lane, transistors |
| the strobe's TIE with its neighbours quiet (the characterisation's quiet deck, the model's dqs_tie_quiet_pp_ps) | 0.26 | 0.34 | 0.24 | | release run of ce5d748, transistors |
| the same | 0.29 | 0.30 | 0.26 | 0.36 | whole .ci/run of ae1549f |
| the lane's 1e-12 margin with its measured TIE and lock error, UI (lane.timing_margin_ui): two switching neighbours | 0.585 | 0.288 | 0.744 | 0.323 | release run of ce5d748 |
| the same between the shields | 0.661 | 0.457 | 0.748 | 0.210 | whole .ci/run of ae1549f |
| the model's 1e-12 margin, UI (timing_margin_1e12): two switching neighbours | 0.604 | 0.331 | 0.774 | 0.197 | release run of ce5d748 |
| the same between the shields | 0.701 | 0.389 | 0.814 | 0.159 | whole .ci/run of ae1549f |
| lock_error, ps (lane) | 3.07 | 1.08 | 3.15 | 5.83 | whole .ci/run of ae1549f (2.79 / 3.32 / 1.71 / 0.99 in the release run) |

The strobe's TIE at ss is 1.80 ps p-p between the shields against 15.64 ps with switching
neighbours. The strobe's delay still tracks the data's: the trained delay codes are those of the
whole .ci/run of f2fc421 at every corner (25 / 47 / 91 / 8) and the lock errors are within the
7 ps row. The margins with doubled wires fall below the release run's even so: since f2fc421 the
strobe path's duty error (+13.4 ps there; rx_dqs_spine's root inverter) and the lock error it
brings outweigh the crosstalk the shields take out (signoff/pending wl2_timing_margin,
strobe_path_duty); the root inverter's fix tried for it and why it was not kept: section "Sixteen
bits on one strobe" and notes/strobe-path-duty.md.

### The delay line stepped while the strobe runs

The tracking loop steps rx_dline's code by one while data flows, at any phase of the strobe, while
the line holds one to three strobe edges. Two benches hold that now: `dline_live` (the line, the
strobe's distribution and one dqs_dist; nine code pairs, each stepped a -> a+1 -> a at phases spread
over the strobe's period, 18 steps; every cki and ckib edge from a step to the next against the
settled edges of its kind: rows dline_live_move, at most the specification's 4 ps step,
dline_live_edges, no runt, missing or extra edge, dline_live_steps) and the lane, whose delay-line
code dithers between the trained code and the next one step a logic cycle plus an eighth of a
strobe period apart, 18 steps in a lane's two runs (row lane_dither; the lane's locked rows then
judge a dithering lane). On the cell of 99c7829 a step moved single edges by up to 44.3 / 55.9 /
36.9 ps at tt / ss / ff and lost a pulse at ss (dline_live by hand), and the ss lane with its code
dithering between 47 and 48 had 1 error in 256 bits and no lock point (by hand). The causes and the
cell's fix (its units interleaved along the line, each disabled unit's capacitor held at its node's
shadow by a 2n/2p inverter, the code lines sized and skewed so that at a carry the units turning on
arrive a few ps before those turning off leave, bit6's turn-off weaker still): notes/rx_dline-live-step.md
and the cell's header. In the whole .ci/run of fcb6526: dline_live's largest move 1.92 / 3.59 /
1.30 ps at tt / ss / ff (18 steps), no edge fault; the lanes dithering at their trained codes with
0 errors in 256 bits (128 with doubled wires). By hand on the same cell (transistors, `python3 -m
catrak.dline_live --corner C --phase-sweep 63`), the pair 63 <-> 64 at all 32 phases of the strobe
both ways: 2.23 / 3.80 / 1.33 ps (the worst pair: every node swaps bit6's units for bit5's and one
of bits 0..4's; `--phase-sweep 31` at ss 3.31 ps). Its cost: 78 devices more in
the line (485), every code's delay about 35 ps longer at ss than without shadows (the shadows'
gates), the dline bench 1.5 to 1.7 times the simulation of the cell of 99c7829 and the
characterisation's delay table about twice (a code must wait for the line to empty past its
changed nodes before its switch).

### Every wire load doubled

ASAP7 draws no analog layout, so every estimated wire load doubled (wirescale = 2) stands in for
it. The release run holds two benches at ss with doubled wires, each with stretch rows: the lane
and the rstfan bench (both transistors). In that run the doubled-wire lane trained every step (delay code 19, cal 9
and trims 15 / 15 for bit 0), kept 0 errors in 256 bits, and read 196.10 mV / 0.7031 UI at the
sampler input against 197.49 mV / 0.7188 UI with the corner's own wires (-0.7 % height, one 1.3 ps
step of width less). Its lock point is 0.99 ps from the eye centre (no row reads it), its energy
0.2643 pJ/b (0.2578). The model's own 1e-12 timing margin there is 0.197 UI, under the 0.25 UI
that the stretch row holds at the corners' own wire loads (signoff/pending, wl2_timing_margin);
with the lane's measured strobe TIE (15.33 ps pp) and lock error in its place it is 0.323 UI. The
rstfan bench with doubled wires released all sixteen bits on one ckib edge (0 failed checks;
removal 24.13 ps, recovery 51.21 ps at worst). `docs/margins_wirescale.png` shows the lanes'
margins at both wire scales in the whole .ci/run of fcb6526 (`python3 scripts/plot_margins.py --run
RUN --label "whole .ci/run of fcb6526"`, on that run's lanes). There the doubled-wire lane (delay
code 24 dithering to 25, cal 9) kept 0 errors in 128 bits and read 197.64 mV / 0.7344 UI, but its
detector's votes gave no lock point to read (lock_error_dv 14.67 ps; the lane prints
lock_error_measured = 0), and its margins fell: the model's 0.101 UI (0.159 in ae1549f's run), the
lane's own 0.044 UI (0.210), with the strobe's TIE at the samplers 6.06 ps p-p (1.80 in ae1549f's,
the code's dither steps of one delay step among it) and the model's lock error 10.62 ps
(signoff/pending wl2_timing_margin).

The delay line, sampler and model benches run at doubled wires only in `make wireload`, which has
not been run since ab88068; its table of that commit (the delay line's largest step 2.85 to 3.85
ps against 4 ps at ss, the first to lose margin) and the story of the doubled-wire lane's
characterisation and calibration are in notes/wireload-ab88068.md.

### The release run

`signoff run signoff/catrak.toml --release` on a clean clone of commit ce5d748 (with `../shared`
beside it, an empty HOME and CI=true, on this machine's 8 cores, nothing else running):
**SIGNOFF PASS**, exit 0, in **6,310 s (105 minutes)**: the lock comparison passed, the spec check
3,984 s (35 of 35 items passed), the fault check 2,325 s (4 of 4 planted faults caught: the logic's
vote sign by logic_bench, 21 cases; the delay line's swapped bits by dline_monotonic, 8 reversals;
the detector's steering by track_ramp, 0.6409 UI at ss; the flow's router iteration limit by
flow_routed, 538 violations). `make datasheet` made docs/datasheet.md from it. Every bench and
corner (start and end: seconds after the run began, from signoff's command.log.cmd and
command.log; CPU: the bench's own ngspice runs from their records, so a bench that took a shared
result shows 0 and the bench that made it carries its CPU; the lanes' CPU holds their
characterisation; the logic bench runs Icarus and the flow OpenROAD, not ngspice; minutes: the
bench's limit in signoff/catrak.toml):

| phase | bench | corner | start s | end s | wall s | ngspice CPU s | minutes | wall / limit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| spec | sampler_mc | tt | 1 | 388 | 386 | 467 | 45 | 0.14 |
| spec | sampler_mc | ff | 1 | 664 | 663 | 458 | 45 | 0.25 |
| spec | sampler_mc | ss | 1 | 377 | 375 | 402 | 45 | 0.14 |
| spec | dline | tt | 1 | 677 | 675 | 417 | 60 | 0.19 |
| spec | dline | ss | 1 | 687 | 686 | 445 | 60 | 0.19 |
| spec | lane | ff | 1 | 2520 | 2519 | 3566 | 110 | 0.38 |
| spec | lane | tt | 1 | 2396 | 2395 | 2971 | 110 | 0.36 |
| spec | lane | ss | 1 | 2278 | 2277 | 2784 | 110 | 0.34 |
| spec | dline | ff | 377 | 767 | 390 | 0 | 60 | 0.11 |
| spec | channel | tt | 388 | 402 | 14 | 0 | 30 | 0.01 |
| spec | model | tt | 402 | 972 | 570 | 0 | 110 | 0.09 |
| spec | model | ss | 664 | 968 | 304 | 0 | 110 | 0.05 |
| spec | model | ff | 677 | 1001 | 324 | 0 | 110 | 0.05 |
| spec | lane | ss_wirescale_2 | 687 | 2512 | 1825 | 2970 | 110 | 0.28 |
| spec | logic | tt | 767 | 1049 | 282 | 0 | 30 | 0.16 |
| spec | flow | tt | 971 | 3985 | 3014 | 0 | 100 | 0.50 |
| spec | pcpd | tt | 977 | 2869 | 1892 | 602 | 60 | 0.53 |
| spec | pcpd | ss | 1004 | 2880 | 1876 | 598 | 60 | 0.52 |
| spec | pcpd | ff | 1049 | 2901 | 1852 | 648 | 60 | 0.51 |
| spec | rstfan | tt | 2279 | 2555 | 276 | 230 | 30 | 0.15 |
| spec | rstfan | ss | 2397 | 2631 | 235 | 210 | 30 | 0.13 |
| spec | rstfan | ff | 2513 | 2773 | 260 | 254 | 30 | 0.14 |
| spec | rstfan | ss_wirescale_2 | 2520 | 2744 | 223 | 219 | 30 | 0.12 |
| fault flow_route_end_iteration | flow | tt | 3987 | 6310 | 2323 | 0 | 100 | 0.39 |
| fault logic_vote_sign | logic | tt | 3987 | 4277 | 290 | 0 | 30 | 0.16 |
| fault rx_dline_swapped_bits | dline | ss | 3987 | 4298 | 311 | 405 | 60 | 0.09 |
| fault rx_dline_swapped_bits | dline | tt | 3987 | 4273 | 285 | 366 | 60 | 0.08 |
| fault rx_pcpd_steering_swap | model | tt | 3987 | 4759 | 771 | 1220 | 110 | 0.12 |
| fault rx_pcpd_steering_swap | model | ss | 3987 | 4761 | 774 | 1205 | 110 | 0.12 |
| fault rx_dline_swapped_bits | dline | ff | 4273 | 4463 | 191 | 359 | 60 | 0.05 |
| fault rx_pcpd_steering_swap | model | ff | 4759 | 5068 | 310 | 1110 | 110 | 0.05 |

In the release run the flow was the spec check's longest chain (3,014 s on four threads from
971 s) and the layout fault's rerun of it the fault check's (2,323 s: synthesis to detailed routing
again, its router stopped after its iteration limit). The release run holds no tests.

### The whole run of fcb6526

`bash .ci/run` on a clean clone of fcb6526, `../shared` beside it, an empty HOME, CI=true, nothing
else running: SIGNOFF PASS (spec 49 of 49 in 2,617 s, faults 4 of 4 in 325 s), the lock compared,
813 tests passed beside it at nice 10, `make datasheet` from the run; **2,944 s** in all (6,239 s
for ae1549f on this machine): 49 minutes, 4 over the 45 that `signoff/pending` ci_time asks at
most and 19 over its aim of 30. 3,060 M device-iterations (spec check 2,822 M, 16 % more than ae1549f's: the
delay line's benches and its live bench), 22,516 CPU s over the run (f6d76f3's 42,800), ngspice 5.0
us a device-iteration against about 12 before. The flow's OpenROAD threads now wait passively
(catrak/flow.py OMP_WAIT_POLICY): spinning, eight such threads at full priority take most of the
cores from the niced simulations whenever they wait (a scratch test: notes/ci-cost.md); the flow
ended at 1,613 s (3,913 s in ae1549f's run) with the same six figures. How much of the lower CPU a device-iteration is that
and how much the machine's speed on the day is not measured (notes/ci-cost.md, its bench table
for this run). The whole .ci/run of db41017 (the same tree with the documents from that run, the
lane's interleave diagnostic pairing the demuxes' words by read time and dskw_step_ff at 0.43 ps),
an hour later on the same machine: SIGNOFF PASS, spec 49 of 49 in 3,701 s, faults 4 of 4 in 370 s,
817 tests passed, 4,074 s in all, every figure equal to fcb6526's, merge_errors 0 at every lane,
ngspice 7.1 us a device-iteration.

### The whole run of f6d76f3

`bash .ci/run` on a clean clone of f6d76f3, `../shared` beside it, an empty HOME, CI=true, nothing
else running: SIGNOFF PASS (spec 35 of 35 in 4,807 s, faults 3 of 3 in 937 s), the lock compared,
`make datasheet` from the run; 5,749 s in all. Its tests (beside it at nice 10, 4,056 s): 621
passed and one failed on its 300 s wall-time limit (the model bench on a synthetic fit, starved of
a core beside the run), so that run exited 1; that test's limit is CPU seconds since. Every bench
simulated what it read (no shared results): the lanes and the model benches their own block
characterisations, the dline bench its own sweep. The flow, first in the locked file's order, on
eight threads at full priority, ended at 3,610 s; the lanes, beside the other simulation benches
at nice 5, at 4,242 to 4,812 s. Counted as work, not time: 2,445 M device-iterations (the
characterisation 80.5 to 123.1 M a lane, 58 to 60 % of a079c96's at tt, ss and ff; the eight lane
runs of a079c96 are seven here, the doubled-wire lane one run of 128 bits), against about 3,250 M
for a079c96 without shared results (notes/ci-cost.md: the table a bench and corner, a079c96's and
this run's, the cuts and what was tried). The run is CPU-bound (42,800 CPU s on 8 cores, 93 %
busy): at most 45 minutes needs about half that, and the 2,000 M aimed at is not reached
(signoff/pending ci_time, characterise_time, flow_time).

Device-iterations by bench, summed over its corners (the whole table a bench and corner, and how
the a079c96 column was counted: notes/ci-cost.md):

| bench (corners run) | a079c96, without shared results (M) | f6d76f3 (M) | ratio |
|---|---:|---:|---:|
| dline (3) | 161 | 154 | 0.96 |
| lane (4) | 1,500 | 1,176 | 0.78 |
| model (3) | 455 | 267 | 0.59 |
| pcpd (3) | 220 | 201 | 0.91 |
| rstfan (4) | 114 | 114 | 1.00 |
| sampler_mc (3) | 188 | 105 | 0.56 |
| fault check: rx_dline_swapped_bits (3) | 168 | 161 | 0.96 |
| fault check: rx_pcpd_steering_swap (3) | 455 | 267 | 0.59 |
| whole run | 3,261 | 2,445 | 0.75 |

## Plots

Each names its run in its title.
- `docs/channel_loss.png`: the 3 mm line's loss, 6 GHz marked (`python3 scripts/plot_channel.py`,
  tt, the channel model).
- `docs/eye_tt.png`, `docs/eye_ss.png`: the eye at the sampler input (outp - outn) of the lanes of
  the whole .ci/run of fcb6526 (`python3 scripts/plot_eye.py RUN/spec/lane/CORNER "whole .ci/run of
  fcb6526"`, transistors).
- `docs/bathtub_corners.png`, `docs/bathtub_tt.png`: the model's BER estimate against the sampling
  point at tt, ss and ff (`python3 scripts/plot_bathtub.py FIT...`, the model on the fits of the
  lanes of that run, RUN/spec/lane/CORNER/char/fit.json).
- `docs/model_eye_tt.png`, `docs/model_eye_ss.png`: the model's eye (`python3
  scripts/plot_model_eye.py FIT`, the model on the same fits).
- `docs/training_ss.png`: the training sequence at ss, codes and votes over time
  (`python3 scripts/plot_training.py RUN/spec/lane/ss/train`, the logic on the model of the ss
  lane's fit, in that run).
- `docs/margins_wirescale.png`: the lanes' eye height and width, the model's and the lane's 1e-12
  timing margins and the lock error at tt, ss and ff, and at ss with every wire load doubled
  (`python3 scripts/plot_margins.py --run RUN --label ...`, the lanes of the whole .ci/run of
  fcb6526, transistors; the run holds no doubled-wire lane at tt and ff, marked "not run", and the
  doubled-wire lane's lock error was not measured, marked so). The sampler's trimmed offset at doubled
  wires is only in `make wireload`'s plot (`make wireload-plot`), last made on ab88068
  (notes/wireload-ab88068.md).
- `docs/logic_layout.png`: the routed logic (`catrak_top`), its routing layers M3 to M7, with the
  run's command, commit and six figures under the die (`make layout-plot`, here `$PYTHON_EXE
  scripts/plot_layout.py --run FOLDER` on the flow bench's run in that run, 3,014 s on four threads
  beside the lanes and the other benches).

## Set up and use

The project needs `signoff` (the sign-off command, installed on the machine; `signoff help`),
ngspice 45 with OSDI and its d_cosim bridge to Icarus, Icarus Verilog 13, Yosys, the ASAP7 kit under
`$PDK_ROOT`, make and Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb. On a fresh
machine of this kind:

    python3 -m pip install numpy scipy matplotlib pytest cocotb && make lane CORNER=tt
    python3 -m pytest -q tests

The first runs the lane at the typical corner through the sign-off command (`signoff sim
signoff/catrak.toml lane --corner tt --at wirescale=1`): the blocks' characterisation, training on
the model, then PRBS7 through pads and channel in ngspice. While it runs it shows the bench's
progress lines (stage, corner, elapsed seconds, from the run folder's `progress.txt`); at the end
it prints signoff's one-line summary of the lane's figures and then each of the lane's rows as met
or not met, with its figure and limit (`CORNER=ss` and `ff` are accepted; a corner that is not in
the locked file is refused with the names of those that are). `signoff sim` prints every row of
the bench against that one run, whatever corners or wire scale the row is judged at: a run judges
only the rows whose corners hold its corner at the corner's own wire loads. At `CORNER=ss` those
are prbs_corners, prbs_bits, lane_rate, lane_neighbours, eye_height_ss, eye_width_ss, lock_error,
agree_height, agree_width and training_time; the lines it prints for prbs_tt, energy_tt and
energy_stretch (tt only) and for wl2_errors, wl2_eye_height and wl2_eye_width (ss with every wire
load doubled, "at ss wirescale=1.0") are that run's figures held to rows it does not judge. At
`CORNER=tt` every row but eye_height_ss, eye_width_ss and the three wl2 rows is judged; at ff, those
of ss less the two eye rows. On a clean clone of 6d39266 with an
empty HOME and the machine to itself (8 cores), `make lane CORNER=tt` took 23 minutes: 4.5 minutes
of characterisation and training on up to 8 ngspice at once, then the two transistor runs side by
side (18 minutes, 6.7 CPU s a simulated bit); it needs at least two free cores for that, and
each core fewer for the characterisation adds to its first part. The second runs the
project's own tests, as `.ci/run` does. `.ci/run` installs what it uses, starts the tests and,
beside them, `signoff run` on every configuration in `signoff/`, prints the tests' output when
both have ended (a failed test fails CI), then runs `make datasheet` from that run into
build/datasheet.md (a failure of it fails CI), and prints `signoff/pending`. Every bench
simulates what it reads: the lane and the model bench each run their own block characterisation,
the dline bench its own sweep, and no bench reads another bench's files, so a bench run alone, in
the whole run or in a fault's rerun gives the same figures from the same decks. Each bench prints
its ngspice work as figures of its own: `ngspice_dev_iterations_m` (the sum over its runs of the
deck's BSIM-CMG devices, flattened through its subcircuits, times ngspice's Newton iterations, in
millions; it does not follow the machine's speed or load), `ngspice_cpu_s` beside it, and the
lane's characterisation apart as `char_dev_iterations_m`.

Other targets:
- `make model` (the model at tt, ss and ff: characterisation, the eye, the budgets, the BER estimate
  and the supply-ramp tracking; `FIT=path` runs the model alone on one fit);
- `make train CORNER=ss` (characterisation, then the SystemVerilog sequencer against the model:
  the trained codes, each step's result, the training time and the training plot);
- `make logic` (the logic's cocotb benches around the model and the Icarus reset test, then the
  kit's stock OpenROAD flow on `catrak_top`: the sixteen bits' last 2:1 on one word clock and one
  four-word FIFO into `catrak_logic`, by `python3 -m catrak.flow --jobs 8` in build/flow (eight
  threads, as sign-off runs it); it prints
  route_violations, derate_pct and the setup and hold slack at ss and ff, each timed with one corner
  loaded and a 5 % derate. The flow's run of 3e02ff0 on four threads took 1,926 s (detailed routing
  1,296 s) for 24,324 cells after synthesis. By hand on an idle machine, 34a1707 took 3,227 s on
  four threads and 2,079 s on eight, with the release run's routed design byte for byte
  (notes/flow-time-logic-size.md); `signoff sim signoff/catrak.toml flow` runs the same
  bench. `make logic` itself on a clean clone of 9b6c205 with an empty HOME exited 0: 41 cases, 0
  failures, 0 unknown outputs, then the flow's six figures as above; it ran at the lowest priority
  beside a whole sign-off run, so its 8,464 s say nothing of its time alone), `make layout-plot` (docs/logic_layout.png from the flow's run folder: its routing layers M3
  to M7);
- `make framing CORNER=ss` (both rx_dmx4 and rx_rstsync in transistors, started in each of the four
  relative states of the two demuxes' dividers, reset, and the words checked; `python3 -m
  catrak.framing`, also a test of the README's test command);
- `make dline CORNER=ff`, `make sampler_mc CORNER=ss` (the block benches), `make channel`,
  `make blocks BENCH=tb_rx_sa CORNER=tt` (one block bench under `bench/`, failing on any ngspice
  error or failed `meas`), `make plots`, `make signoff` (the whole sign-off: 6,735 s in the whole .ci/run of f2fc421 on this machine's 8 cores, 5,744 s for f6d76f3).
- `python3 -m catrak.pcpd --corner ss` (the detector's characterisation with its vote
  deck; the bench `pcpd` under `signoff`);
- `python3 -m catrak.strobe16 --corner ss [--wirescale 2]` (the sixteen-bit bench: the strobe's
  distribution, sixteen rx_dskw and sixteen dqs_dist in transistors, the logic's per-bit training
  on the bench's own arrivals, the residuals at the trained codes; bench `strobe16`),
  `python3 -m catrak.dskw --corner tt` (the deskew cell over its 64 codes; bench `dskw`),
  `python3 -m catrak.dline_live --corner ss` (the delay line's code stepped by one while the
  strobe runs, every cki and ckib edge against the settled ones before the step; bench `dline_live`),
  `python3 -m catrak.spine --corner tt [--topology a|b|c]` (the distribution's design bench: the
  sixteen arrivals, delay, supply sensitivity and energy of each topology; no sign-off row);
- `make wireload CORNER=ss` (every estimated wire load doubled against wirescale = 1: the lane,
  model, sampler_mc and dline benches at both wire scales through `signoff sim`, then one table of
  their margins, build/wireload/CORNER.md; about 20 minutes on 8 cores on ab88068's machine, not
  timed since), `make wireload-plot` (the
  margin plot from the three corners' tables);
- `make datasheet` (docs/datasheet.md from the sign-off run in build/signoff/catrak: its
  spec/values.csv, spec/table.md and the benches' printed figures; `RUN=folder` reads another run,
  `DATASHEET=file` writes elsewhere, `RUN_COMMIT=hash` names the run's commit, which the run does
  not record; it fails, writing nothing, when the run's tables are missing or garbled).

Each bench runs as many ngspice at once as the cores it may use (`CATRAK_JOBS=N` sets another
number, `JOBS=N` the same for `make model` and `make train`); the flow (first in the locked file's
order, eight threads) and the logic bench run at full priority, every simulation bench at one lower
priority (catrak/spice.py behind_flow says why, and what was tried before).

## Layout of the repository

One file a block under `cells/` (hand-written SPICE; each header gives the topology and the reason
for each size; each block's measured figures are in docs/datasheet.md); the channel, pads, supply
network and the receivers as bench subcircuits (`bench/rx_dq_path.sp`, `bench/rx_dqs_path.sp`) under
`bench/`; the logic under `rtl/`; the model under `model/`; the runners and measurements under
`catrak/`.

    cells/      the blocks (transistors), one a file
    bench/      channel, pads, supply network, receivers as subcircuits, the lane deck, block
                benches and characterisation decks; bench/behavioural/ holds the bring-up
                stand-ins (never in a signed-off run)
    rtl/        the logic (SystemVerilog): registers, training sequencer, trim search, eye scan,
                detector calibration by search, lock check, tracking accumulator, PRBS7 generator
                and checker, last 2:1, word FIFO and crossing, catrak_top (the flow's top)
    flow/       the stock OpenROAD flow's design configuration, SDC (ps, fF) and corner timing script
    model/      the Python model: pulses and eye, receiver, slice of sixteen bits, budgets, BER,
                tracking, supply
    catrak/     the lane runner, characterisation, block benches, training and logic runners, and
                their measurements; the datasheet's generator (catrak/datasheet.py)
    docs/       datasheet.md (generated by make datasheet from a sign-off run) and the plots
    scripts/    plot generators (each committed PNG names its script and run)
    signoff/    catrak.toml, the locked catrak.limits.toml (an unchanged copy), pending
    notes/      design failures and findings: what failed, the cause, the fix
    tests/      pytest; cocotb benches in tests/cocotb; planted faults in tests/faults; own
                inputs in tests/cases/
