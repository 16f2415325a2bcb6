# Catrak

Catrak is a data slice for an accelerator's stacked-memory read port on a silicon interposer, in
the style of HBM: one DQ bit and its forwarded strobe (DQS) at 12 Gb/s NRZ, single-ended and low
swing, in ASAP7 FinFETs at 0.7 V ±5 %, 0 to 100 °C, pre-layout on the kit's predictive models.
Its receiver runs at half rate on the strobe, and its special technique is a pulse-to-charge
baud-rate phase detector (`rx_pcpd`): between DQS_I and DQS_Q it charges two capacitors, one on
each side of a DQ edge, and a small sampler compares them. (The self-tracking loop that uses it,
and the offset calibration from the training eye scan, are not built yet: see
[What is not built yet](#what-is-not-built-yet).)

## Block diagram

```
 RTL 8 x 1.5 Gb/s  tx_ser8           tx_drv         ch_end   ch_line3mm   ch_end   rx_term
 d0..d7 ------> [8:1 serialiser] --> [40 ohm SST] --> [bump, pad] == 3 mm == [pad, bump] --+--> 50 ohm
 clk1g5 <------ [/2 /2 dividers] <-- clk6g            two coupled neighbours              |
                                                                                           v
        vref --> rx_amp (PMOS pair, single-ended in, differential out: outp - outn)
                   |--> rx_sa even (DQS_I rise) --> rx_dmx4 --> RTL last 2:1 --+--> 16 b at 750 MHz
                   |--> rx_sa odd  (DQS_I fall) --> rx_dmx4 --> RTL last 2:1 --+
                   '--> dqs_buf as slicer --> rx_pcpd (DQ edge between DQS_I and DQS_Q) --> up
 strobe: tx_ser8 fed 1010 -> tx_drv -> the same channel -> rx_term -> rx_amp -> dqs_buf
         -> rx_dline (7-bit code) -> dqs_i, dqs_q (0.5 UI later) -> dqs_dist -> cki, ckib, ckq
 sixteen drivers share pdn_tx (bump and grid, series R and L); fifteen are bench drivers with
 their own PRBS7 seeds, four of them on the DQ and DQS lines' coupled neighbours
```

One file a block under `cells/` (hand-written SPICE; each header gives the topology and the reason
for each size); the channel, pads and supply network under `bench/`; the lane bench is
`bench/lane.sp`, run by `catrak/lane.py`.

## Results

Figures from the first whole sign-off run of the all-transistor lane: `.ci/run` on a clean clone
(`signoff run signoff/catrak.toml`, bench `lane`, every block as transistors, 284 bits after
2.5 ns of settling, delay-line code 69, trims 16, cal 8) and bench `channel`. That run's verdict
was **SIGNOFF FAIL**: the ff lane run was cut by the lane runner's own 3600 s ngspice time-out
(now 105 minutes, notes/lane-run-time-out.md), so no ff figure was measured. Since that run,
rx_dline and dqs_dist have been replaced by their finished first cut (0.14 fF units in place of
0.12 fF, resized drivers; their benched figures are in their headers); the table below is of the
run before that change.

| row (specification) | limit | figure | corner, source | status |
|---|---|---|---|---|
| prbs_tt: PRBS7 errors at 12 Gb/s | 0 | 0 errors in 286 bits | tt, lane, transistors | met |
| prbs_corners: PRBS7 errors at every corner | 0 | 16 errors in 280 bits at ss; ff not measured (time-out) | ss, ff, lane, transistors | **unmet** (pending) |
| prbs_bits: bits compared | >= 254 | 286 (tt), 280 (ss); ff not measured | lane, transistors | met at tt, ss |
| lane_rate | >= 12 Gb/s | 12.0000 (tt, ss) | lane, transistors | met at tt, ss |
| lane_neighbours | >= 15 | 15 (tt, ss) | lane, transistors | met at tt, ss |
| eye_height_ss at the sampler input | >= 60 mV | 202 mV (412 mV at tt) | ss, lane, transistors | met |
| eye_width_ss at the sampler input | >= 0.5 UI | 0.75 UI (0.89 UI at tt) | ss, lane, transistors | met |
| energy_tt | <= 0.7 pJ/b | 0.24 pJ/b | tt, lane, transistors | met |
| energy_stretch (stretch) | <= 0.5 pJ/b | 0.24 pJ/b | tt, lane, transistors | met |
| channel_loss at 6 GHz | 2.45 to 2.55 dB | 2.49 dB | tt, channel model | met |
| channel_rc: R / omega L at 6 GHz | >= 1 | 1.70 | tt, channel model | met |
| channel_pulse: transient against FFT | <= 5 % | 0.03 % | tt, channel model | met |
| lock_error, agree_height, agree_width, sampler_*, dline_*, track_ramp, ramp_rate, logic_*, flow_* | | not built yet | | **unmet** (pending) |

Other figures of the same tt lane run: sampling clock edges 13.2 ps before the eye centre (the
detector agrees: it calls 0 of 70 DQ edges early, i.e. the strobe early); at ss the fixed code
leaves the sampling point 35.8 ps off the centre, which is why ss has errors (training is not
built yet). Energy per bit at tt by source: driver 0.181, strobe path (a sixteenth) 0.018,
amplifier 0.0097, slicer 0.0085, detector 0.0054, distribution 0.0042, serialiser 0.0045,
samplers 0.0044, demuxes 0.0049 pJ/b. The lane costs about 11 CPU seconds a bit. With the wire
loads doubled (ss, stretch rows) the run stops at its own check: the serialiser's clk1g5 moves
so that the RTL launch falls 24 ps after its edge, short of the 40 ps that the check asks for.

Only `SIGNOFF PASS` from `signoff run signoff/catrak.toml` is signed off. Until then every row that
is not met stands in `signoff/pending` with its reason, and the table above says which run each
figure came from.

## Plots

- `docs/channel_loss.png`: the 3 mm line's loss, 6 GHz marked (`python3 scripts/plot_channel.py`,
  tt, the channel model).
- `docs/eye_tt.png`: the eye at the sampler input (outp - outn) of the tt lane run above
  (`python3 scripts/plot_eye.py build/signoff/catrak/spec/lane/tt ".ci/run: signoff run, bench lane"`,
  tt, transistors).

## Set up and use

The project needs `signoff` (the sign-off command, installed on the machine; `signoff help`),
ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, make and Python 3.11 with numpy, scipy,
matplotlib and pytest. On a fresh machine of this kind:

    python3 -m pip install numpy scipy matplotlib pytest && make lane CORNER=tt
    python3 -m pytest -q tests

The first runs the lane at the typical corner (PRBS7 through pads and channel in ngspice; it prints
the bits compared, the errors and the eye at the sampler input; `CORNER=ss` and `ff` are accepted);
the second runs the project's own tests, as `.ci/run` does. `.ci/run` installs what it uses, runs
the tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

Other targets: `make channel` (the channel model's figures), `make blocks BENCH=tb_rx_sa
CORNER=tt` (one block bench under `bench/`, failing on any ngspice error or failed `meas`; the
figures in the cells' headers come from runs of these decks, most of them run with plain ngspice
before this runner existed), `make plots` (the committed PNGs),
`make signoff` (the whole sign-off, many minutes). `make model`, `make train`, `make logic`,
`make wireload` and `make datasheet` are not built yet: they say so and fail.

## What is not built yet

Listed in `signoff/pending`, each with its reason: the model (peak-distortion eye, budgets, BER
estimate, tracking under a supply ramp), the SystemVerilog logic (register block, training
sequencer, PRBS checker, trim search, tracking accumulator with the detector's offset
calibration, the TX stream generator and the RX last 2:1) and its flow, the sampler mismatch run,
the delay-line sweep, the faults, and the corners and rows that the lane does not meet yet. In the
lane, the RX demux's last 2:1 (RTL at 1.5 GHz) is modelled in the comparison (catrak/lane.py
interleaves the two demuxes' bits), and the TX streams are PWL written from a fixed seed.

## Layout of the repository

    cells/      the blocks (transistors), one a file
    bench/      channel, pads, supply network, the lane deck, block benches;
                bench/behavioural/ holds the bring-up stand-ins (never in a signed-off run)
    catrak/     the lane runner and its measurements (bits, eye, energy), the channel bench
    scripts/    plot generators (each committed PNG names its script and run)
    signoff/    catrak.toml, the locked catrak.limits.toml (an unchanged copy), pending
    notes/      design failures: what failed, the cause, the fix
    tests/      pytest; own inputs in tests/cases/
