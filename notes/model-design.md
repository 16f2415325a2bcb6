# The model: what it computes and what it assumes

The Python model (`model/`) holds sixteen DQ bits on one strobe at one corner. It reads every block
figure from a fit (`fit.json`, written by `catrak.characterise` from transistor decks at the
corner) and adds only the assumptions listed in `model/assumed.py` and `model/supply.py`, each
printed as the source of the term that uses it. One concern a file:

| file | concern |
|---|---|
| `model/fit.py` | reads and checks a fit; a missing or garbled key fails with `FitError` naming it |
| `model/pulse.py` | PRBS7 level tables, crosstalk distributions and edge crossings from the fit's pulses (linear superposition) |
| `model/eye.py` | peak-distortion eye (`pd_eye`, the lane's agreement rows), the victim-only eye, the PRBS7 pattern eye |
| `model/supply.py` | the shared TX supply network's droop (figures from `bench/pdn_tx.sp`'s header) and the supply ramp |
| `model/ber.py` | BER estimate, bathtub, timing margin at 1e-12 |
| `model/budget.py` | voltage and timing budgets, every term with its source |
| `model/strobe.py` | the strobe's crosstalk TIE from its coupled neighbours' pulses at its edges |
| `model/slice.py` | the Slice: the plant of the logic's cocotb benches (the API the logic's cocotb benches use) |
| `model/tracking.py` | the tracking accumulator (twin of `rtl/track_acc.sv`) and the supply-ramp run |

`python3 -m catrak.model_bench` runs the characterisation and then all of it; `--fit FILE` runs the
model alone on a fit.

## Definitions

- **Eye at the sampler input** (`pd_eye`): outp - outn of rx_amp, read like `catrak.eye` reads the
  lane's waveform: height = the largest opening over the read instant, width = the run of read
  instants around it where the opening is positive, centre = the middle of that run. The opening is
  the peak-distortion one: worst 1 minus worst 0 over every pattern of the victim's cursors and of
  both coupled neighbours' cursors (their bits free), less the supply's worst droop on a 1. The
  neighbours' bits sit on their own launch grid, whose delay against the victim's the lane does not
  fix: every delay on a 2 ps grid over one UI is tried, and the height and the width are each the
  smallest over those delays. The victim takes the lane's edges (model/eye.py's docstring): the
  serialiser's bits alternate in length with clk6g's duty and its dout edges sit by kind and
  polarity where the characterisation's PRBS7 ser deck puts them, within their spread, and the
  shared supply's droop moves every edge by up to tx_drv's ps per mV times the worst droop (the
  fit's pulses are of bench-launched bits exactly one UI long; notes/model-eye-bound.md). This is
  a bound: the lane's finite PRBS7 run with fixed seeds sees
  a subset of the patterns, so its eye is at most as closed (`eye_prbs_*` is the model's version of
  such a run, printed for comparison).
- **Phase**: sampling point (cki rising) minus the bit's eye centre. `fit.timing.eye_minus_cki_ps`
  is measured against the victim-only PRBS7 eye's centre; the model moves it to its own eye centre
  by the difference of the two centres, both from the same pulses.
- **Supply ramp**: VDD moves 5 % of the corner's VDD in 1 us (falling and rising runs; the figure is
  the worse). The phase drifts by (`dqs_ps_per_mv` - `dq_ps_per_mv`) x the change in mV (the strobe
  path, buffer and delay line, slows much more than the DQ path), and the swing scales with VDD.
  The sensitivities are measured at the corner with a 35 mV step and used as linear over the ramp.
- **Tracking error**: the largest |phase| of any of the sixteen bits over the ramp and 0.4 us after
  it, tracking on, in UI; it includes each bit's static skew from the shared strobe (bit 0's alone
  is printed as `track_error_bit0_ui`). Start: the model's reference training (`train_codes`: the
  delay code at the middle of the bits' eye centres, then each detector's cal code whose 0.5 point
  sits there), or the logic's codes with `--codes`.
- **Timing margin** (`timing_margin_ui`): the bathtub's opening at 1e-12 less twice the locked
  sampling point's placement error, in UI: the model's own lock point of bit 0 against its eye
  centre at its trained codes (`model.lock.lock_error`, the detector's vote balance through the
  calibration, as the lane reads its lock point) plus half the delay line's largest step (the
  loop's dither). The strobe TIE in its deterministic jitter is the quiet strobe deck's plus the
  strobe's crosstalk from its two coupled neighbours (`model/strobe.py`; the note on the model's
  margin with the lane's terms).

## Assumptions (stated, not simulated)

See `model/assumed.py` for the figures and their reasons; the bench prints each term's source.
The main ones: DQ-to-DQS skew between bits (2 ps sigma: one bit is transistors, the other fifteen
are not simulated at all), the sampler's noise (ngspice's devices are silent in transient) and
the DQ path's random jitter when the fit has none, the supply network's droop (from a header's
scratch bench, not remeasured), the loop's latency (2 cycles, as the logic's cocotb plant uses)
and THR (64, the logic's reset value).

## Not modelled

Temperature drift (the fit's ps per C are null), the receiver's own supply noise (ideal in the
lane too), per-bit channel differences (all sixteen bits share the measured pulses), the detector's
different nulls for rising and falling edges (the fit gives one), and any nonlinearity beyond what
the single measured pulse holds (`pulse_sum_mv` against `high_minus_low_mv` shows its size).

## What the first transistor fits changed (tt, catrak.characterise)

- **The amplifier compresses.** The victim pulse at outp - outn, summed over every UI shift, fell
  14.6 % short of the measured long-1 minus long-0 at tt (rx_amp compresses below vref), so linear
  superposition of that pulse under-states the 1 level after long runs and over-states the ISI.
  Fix: when the fit holds the pad's pulse and rx_amp's DC transfer, `model/receiver.py` runs the
  pad (linear within 3 % there) through the transfer and two fitted output poles. At tt the fitted
  delay is -2.4 ps with poles of 5.9 ps and 5.9 ps, median residual 0.8 mV against the measured
  pulse.
- **The measured pulse holds the samplers' kickback.** The victim pulse carries spikes of up to
  about 90 mV at its bench's sampler clock instants (a 1 decision kicks differently from the
  all-zero baseline's 0 decisions). A least-squares fit of the output poles chased them; the fit
  is least absolute error, which leaves them out. The fit's kickback_mv (the input's departure
  within 3 ps of a sampling instant, 0.8 mV at tt) is the term the BER and the budget use.
- **The detector's null does not follow the delay line's Q tap.** rx_pcpd's window is its dqs_i
  pin's high time; dqs_q only times the capacitors' reset. A first Slice placed the null against
  the fit's q_minus_i, which moved it 15 ps at ss (dqs_q 56.9 ps after dqs_i there) and pushed
  every cal code to its end. The null is now held against cki + UI/2 plus half cki's duty error,
  as the detector's bench measures it (its dqs_q exactly UI/2 after dqs_i).
