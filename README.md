# Catrak

Catrak is a data slice for an accelerator's stacked-memory read port on a silicon interposer, in
the style of HBM: one DQ bit and its forwarded strobe (DQS) at 12 Gb/s NRZ, single-ended and low
swing, in ASAP7 FinFETs at 0.7 V ±5 %, 0 to 100 °C, pre-layout on the kit's predictive models.
Its receiver runs at half rate on the strobe. Its special technique is a pulse-to-charge baud-rate
phase detector (`rx_pcpd`): during one UI of the strobe (DQS_I high) it charges two capacitors, one
before and one after the DQ edge, and a small sampler compares them. A self-tracking loop in the
logic sums the sixteen bits' detector votes and steps the strobe's delay line; the detectors'
offsets are calibrated from the eye scan that read training runs anyway. Sixteen DQ bits share one
strobe in the logic and the model; in ngspice one bit and its strobe are transistors and fifteen
more bits are bench drivers on the same supply network.

## Block diagram

```
 SystemVerilog (d_cosim)  tx_ser8           tx_drv         ch_end   ch_line3mm   ch_end   rx_term
 tx_prbs8 d0..d7 --> [8:1 serialiser] --> [40 ohm SST] --> [bump, pad] == 3 mm == [pad, bump] --+--> 50 ohm
 clk1g5 <------------ [/2 /2 dividers] <-- clk6g            two coupled neighbours             |
                                                                                                v
        vref --> rx_amp (PMOS pair, single-ended in, differential out: outp - outn)
                   |--> rx_sa even (cki rise)  --> rx_dmx4 --> last 2:1 --+--> 16 b at 750 MHz
                   |--> rx_sa odd  (ckib rise) --> rx_dmx4 --> last 2:1 --+    (to the logic)
                   '--> dqs_buf as slicer --> rx_pcpd (window: DQS_I high) --> up (votes)
 strobe: tx_dqs (tx_ser8's clock path and last stage, 1010) -> tx_drv -> the same channel
         -> rx_term -> rx_amp (+ two dummy rx_sa) -> dqs_buf -> rx_dline (7-bit code) -> dqs_i, dqs_q -> dqs_dist -> cki, ckib, ckq
 logic (rtl/, 750 MHz): registers, training sequencer (trim search, eye scan, detector cal,
         tracking on), PRBS7 checker, tracking accumulator -> trim, delay-line code, cal codes
 sixteen drivers share pdn_tx (bump and grid, series R and L); fifteen are bench drivers with
 their own PRBS7 seeds, launched in step with the TX clock, four on the DQ and DQS lines' neighbours
```

One file a block under `cells/` (hand-written SPICE; each header gives the topology and the reason
for each size); the channel, pads, supply network and the receivers as bench subcircuits
(`bench/rx_dq_path.sp`, `bench/rx_dqs_path.sp`) under `bench/`; the logic under `rtl/`; the model
under `model/`; the runners and measurements under `catrak/`.

## Results

Only `SIGNOFF PASS` from `signoff run signoff/catrak.toml` is signed off; it is not reached yet.
The figures below are from one `bash .ci/run` on a clean clone of commit 399dae7 with `../shared`
beside it and an empty HOME (CI=true). In that run every bench and row below was measured by
`signoff run signoff/catrak.toml`; transistor figures are pre-layout schematic cells in ngspice 45
with the ASAP7 cards. The lane at each corner ran the whole pipeline: block characterisation
(`catrak.characterise`), the SystemVerilog training against the model of those blocks
(`catrak.train`, Icarus and cocotb), then the transistor lane with the codes the logic found, as two
parallel runs at two PRBS7 phases (272 bits compared in all, after 2.5 ns of settling each).

| row (specification) | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| prbs_tt, prbs_corners: PRBS7 errors, 15 neighbours switching | 0 | 0 in 272 bits | 0 in 272 bits | 0 in 272 bits | lane, transistors | met |
| prbs_bits | >= 254 | 272 | 272 | 272 | lane, transistors | met |
| lane_rate (Gb/s) | >= 12 | 12.0000 | 12.0000 | 12.0000 | lane, transistors | met |
| lane_neighbours | >= 15 | 15 | 15 | 15 | lane, transistors | met |
| eye_height_ss at the sampler input (mV) | >= 60 at ss | 394.0 | **206.4** | 487.2 | lane, transistors | met |
| eye_width_ss (UI) | >= 0.5 at ss | 0.891 | **0.766** | 0.953 | lane, transistors | met |
| lock_error: detector lock point after calibration (ps) | <= 7 | 0.50 | **7.76** | 1.16 | lane, transistors, trained codes | **unmet at ss** (pending, attempt 1) |
| energy_tt (pJ/b) | <= 0.7 at tt | **0.324** | 0.258 | 0.421 | lane, transistors | met |
| energy_stretch (pJ/b, stretch) | <= 0.5 at tt | **0.324** | | | lane, transistors | met |
| agree_height: model against transistors (%) | <= 20 | 7.84 | 0.80 | 7.01 | lane + model | met |
| agree_width (%) | <= 20 | 4.39 | 9.36 | 1.28 | lane + model | met |
| training_time (us, printed) | | 4.867 | 4.867 | 4.867 | logic on the model | printed |
| sampler_offset after trim, worst of 32 seeds (mV) | <= 12 | 4.0 | 4.0 | 5.0 | sampler_mc, transistors | met |
| sampler_samples / sampler_sigma | >= 30 / >= 30 mV | 32 / 30 | 32 / 30 | 32 / 30 | sampler_mc | met |
| dline_step (ps) | <= 4 | 1.90 | 2.85 | 1.35 | dline, transistors, 128 codes | met |
| dline_range_ff (ps) | >= 120 at ff | 200.5 | 317.2 | **132.5** | dline, transistors | met |
| dline_monotonic (reversals) | 0 | 0 | 0 | 0 | dline, transistors | met |
| track_ramp: sampling point under 5 %/us ramp, tracking on (UI) | <= 0.15 | 0.095 | 0.104 | 0.087 | model (see note) | met |
| track_off (UI, printed) | | 0.295 | 0.416 | 0.202 | model | printed |
| ramp_rate (%/us) | >= 5 | 5 | 5 | 5 | model | met |
| timing_margin_1e12 (UI, stretch) | >= 0.25 | 0.773 | 0.513 | 0.865 | model estimate | met |
| channel_loss at 6 GHz (dB) | 2.45 to 2.55 | 2.494 | | | channel model | met |
| channel_rc: R / omega L at 6 GHz | >= 1 | 1.70 | | | channel model | met |
| channel_pulse: transient against FFT (%) | <= 5 | 0.029 | | | channel model | met |
| logic_bench: failing cases (21 cases) / logic_reset: unknown outputs | 0 / 0 | 0 / 0 | | | logic, Icarus + cocotb | met |
| wl2_errors, wl2_eye_height, wl2_eye_width (stretch, ss, wires doubled) | | | not measured | | lane | **not measured** (pending: wl2_lane) |
| flow_routed, flow_derate, flow_setup/hold_ss/ff | | | | | flow | **not built** (pending) |

Note on track_ramp and track_off: the run above printed 0.101 / 0.116 / 0.090 UI (tt / ss / ff)
with the model's tracking threshold at 64 votes and a 2-cycle loop latency. The model now takes
the logic's own reset threshold (256) and its 7-cycle latency (`model/assumed.py`); the figures in
the table are `python3 -m catrak.model_bench --fit FIT` on the same run's three fits (the bench's
own code after its characterisation, which now hands the latency to the tracking run; no cell or
deck changed). track_off is the same at both. The planted fault on the detector (its steering
swapped) was caught in that run (track_error_ui 0.55 / 0.61 UI at tt / ss) and gives 0.55 UI at tt
on its own fit with the new threshold and latency.

Other figures of the same run:
- Trained codes (bit 0, the lane's own bit): delay-line code 66 / 47 / 57 (tt / ss / ff), sampler
  trims 15 / 15, cal 9 / 10 / 9; every training step passed at every corner, 3650 cycles of 750 MHz.
- Sampling point (the samplers' clock edges plus their sampling instant, 12.6 / 15.6 / 10.1 ps,
  measured by the detector's characterisation) against the lane's eye centre: +2.03 / +3.81 /
  -0.50 ps.
- Energy per bit at tt by source: driver 0.182, amplifier 0.078, slicer 0.013, detector 0.009,
  distribution 0.0045, serialiser 0.0045, samplers 0.0057, demuxes 0.0049, the strobe path's
  sixteenth 0.0249 pJ/b. rx_amp draws 1.34 mA at tt: it was scaled by 8 so that its offset fits
  the samplers' trim range at 4 sigma (notes/rx_sa-trim-range.md).
- The lane costs 8.06 / 7.45 / 8.61 CPU s a simulated bit; a lane bench took 2629 / 2496 / 2767 s
  wall, of which 1199 / 1160 / 1259 s went to characterisation and training, beside the other
  benches on 8 cores (pending: lane_run_time).
- The model's peak-distortion eye (both coupled neighbours at their worst alignment, the supply's
  worst droop): 363.1 mV / 0.930 UI, 204.8 mV / 0.837 UI, 453.0 mV / 0.965 UI.
- Sampler raw offset sigma (32 seeds): 10.76 / 11.13 / 10.70 mV; no trim failed.
- The BER estimate and the timing margin assume 0.3 ps rms random jitter and 1 mV rms sampler
  noise (ngspice's devices are silent in transient), with the deterministic jitter of the fit
  (duty error, strobe TIE, supply droop); a rate from the model is an estimate. A short run proves
  no low error rate: the lane compares 272 bits at each corner.

What is not met or not built stands in `signoff/pending` with its reason: the detector's lock
point at ss, the OpenROAD flow and its rows, the doubled-wire lane, the datasheet, the lane's and
CI's run time, and the smaller open points of the blocks.

## Plots

Each names its run in its title.
- `docs/channel_loss.png`: the 3 mm line's loss, 6 GHz marked (`python3 scripts/plot_channel.py`,
  tt, the channel model).
- `docs/eye_tt.png`, `docs/eye_ss.png`: the eye at the sampler input (outp - outn) of the lane
  runs above (`python3 scripts/plot_eye.py RUN_FOLDER ".ci/run, bench lane, trained codes"`,
  transistors).
- `docs/bathtub_corners.png`, `docs/bathtub_tt.png`: the model's BER estimate against the sampling
  point at tt, ss and ff (`python3 scripts/plot_bathtub.py FIT...`, the model on the run's fits).
- `docs/model_eye_tt.png`, `docs/model_eye_ss.png`: the model's eye (`python3
  scripts/plot_model_eye.py FIT`, the model on the run's fits).
- `docs/training_ss.png`: the training sequence at ss, codes and votes over time
  (`python3 scripts/plot_training.py RUN/train`, the logic on the model of the ss lane's fit).

## Set up and use

The project needs `signoff` (the sign-off command, installed on the machine; `signoff help`),
ngspice 45 with OSDI and its d_cosim bridge to Icarus, Icarus Verilog 13, Yosys, the ASAP7 kit under
`$PDK_ROOT`, make and Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb. On a fresh
machine of this kind:

    python3 -m pip install numpy scipy matplotlib pytest cocotb && make lane CORNER=tt
    python3 -m pytest -q tests

The first runs the lane at the typical corner: the blocks' characterisation, training on the model,
then PRBS7 through pads and channel in ngspice; it prints the bits compared, the errors, the eye at
the sampler input and the other lane figures (`CORNER=ss` and `ff` are accepted; about 45 minutes
with 2 cores). The second runs the project's own tests, as `.ci/run` does. `.ci/run` installs what
it uses, runs the tests, then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

Other targets:
- `make model` (the model at tt, ss and ff: characterisation, the eye, the budgets, the BER estimate
  and the supply-ramp tracking; `FIT=path` runs the model alone on one fit);
- `make train CORNER=ss` (characterisation, then the SystemVerilog sequencer against the model:
  the trained codes, each step's result, the training time and the training plot);
- `make logic` (the logic's cocotb benches around the model and the Icarus reset test; the flow is
  not built yet);
- `make dline CORNER=ff`, `make sampler_mc CORNER=ss` (the block benches), `make channel`,
  `make blocks BENCH=tb_rx_sa CORNER=tt` (one block bench under `bench/`, failing on any ngspice
  error or failed `meas`), `make plots`, `make signoff` (the whole sign-off, about an hour).
- `make wireload` and `make datasheet` are not built yet: they say so and fail.

## Layout of the repository

    cells/      the blocks (transistors), one a file
    bench/      channel, pads, supply network, receivers as subcircuits, the lane deck, block
                benches and characterisation decks; bench/behavioural/ holds the bring-up
                stand-ins (never in a signed-off run)
    rtl/        the logic (SystemVerilog): registers, training sequencer, trim search, eye scan,
                detector calibration, tracking accumulator, PRBS7 generator and checker, last 2:1
    model/      the Python model: pulses and eye, receiver, slice of sixteen bits, budgets, BER,
                tracking, supply
    catrak/     the lane runner, characterisation, block benches, training and logic runners, and
                their measurements
    scripts/    plot generators (each committed PNG names its script and run)
    signoff/    catrak.toml, the locked catrak.limits.toml (an unchanged copy), pending
    notes/      design failures and findings: what failed, the cause, the fix
    tests/      pytest; cocotb benches in tests/cocotb; planted faults in tests/faults; own
                inputs in tests/cases/
