"""The strobe's crosstalk jitter: its two coupled neighbours' pulses at the strobe's edges.

The strobe line has two coupled neighbours (nb3 | DQS | nb4 in the lane, the same geometry as the
DQ's nb1 | DQ | nb2). A neighbour bit adds its crosstalk pulse to the strobe's pad voltage, and an
edge of the strobe moves by that voltage at its crossing over its slope there (a rising edge moves
early for a positive voltage, a falling one late). rx_amp, dqs_buf (whose delay also follows the
input's slope, which the crosstalk changes) and the delay line with dqs_dist pass that shift on to
the samplers' clocks with a measured gain. With tau the delay of the neighbours' launch grid
against the strobe's edge (the lane does not fix it, as for the DQ's neighbours in model.eye) and
every neighbour bit free (0 or 1), the samplers' clock edges move over a peak to peak of

    A(tau)     = sum_j sum_k |x_j(tau + k UI)|                           (mV at the pad)
    TIE_xt,pp  = r * G * max over tau of A(tau) / min(S_rise, S_fall)     (ps)

x_j: fit.pulse.xtalk_pad_mv (the front deck's neighbour pulses at the victim's pad, where the line
is linear; the DQ's own pulses at outp - outn sit at rx_amp's compressed low level, not at a
crossing, and read about a third of what the strobe's crossing sees), S: the strobe's slope at the
pad's crossing of vref (fit.strobe_xt pad_slope_rise_mv_per_ps, pad_slope_fall_mv_per_ps, quiet
strobe deck), r: fit.strobe_xt.pad_pred_ratio, the strobe's measured pad shifts in the deck
strobe_xt against -x/S from these pulses at each edge (a least-squares slope; 1 where voltage
over slope were exact: the strobe's own driver is mid-swing at its crossing, where the front
deck's victim sat quiet, and the crosstalk's own slope adds to the edge's), G:
fit.strobe_xt.gain_pp, dqs_buf's gain on jitter with rx_amp's in front of it, measured in the same
deck as the spread of dqs_clk's edge shifts over the spread of the pad's (the larger of the two
polarities; a peak to peak, as the term is: dqs_buf's delay also follows the crosstalk that comes
just after the crossing, so single edges scatter about a least-squares gain, fit.strobe_xt.gain).
The delay line and dqs_dist pass timing one to one (the lane's stage table: cki within 0.2 ps of
dqs_clk at tt, ss and ff). The rising and falling edges (cki's and ckib's rising) are each centred
on their own ideal clock, as the lane reads them (catrak.strobe_jitter), so their pooled peak to
peak is that of the set with the smaller slope.
"""
import numpy as np

from .fit import FitError, ensure

STEP_PS = 0.25


def xt_amplitude(pulses, dt, ui, step_ps=STEP_PS):
    """max over tau in [0, UI) of sum_j sum_k |x_j(tau + k UI)| (mV) and the tau of it (ps)."""
    if not pulses:
        raise FitError("fit: no neighbour pulses at the pad")
    taus = np.arange(0.0, ui, step_ps)
    a = np.zeros(taus.size)
    for p in pulses:
        p = np.asarray(p, float)
        tp = dt * np.arange(p.size)
        ks = np.arange(int(np.ceil(tp[-1] / ui)) + 1)
        t = taus[:, None] + ks[None, :] * ui
        a += np.abs(np.interp(t, tp, p, left=0.0, right=0.0)).sum(axis=1)
    i = int(np.argmax(a))
    return float(a[i]), float(taus[i])


def xtalk_tie(fit):
    """The strobe's crosstalk TIE at the samplers' clocks. Returns dict(pp_ps, amplitude_mv,
    tau_ps, slope_mv_per_ps, gain (G: fit strobe_xt.gain_pp), pad_pred_ratio, source). FitError where the fit has no
    fit.strobe_xt or no pulse.xtalk_pad_mv."""
    f = ensure(fit)
    sx = f.get("strobe_xt")
    pads = f["pulse"].get("xtalk_pad_mv")
    if sx is None or pads is None:
        raise FitError("fit: the strobe's crosstalk figures (strobe_xt and pulse.xtalk_pad_mv) "
                       "are missing: characterise with the part xstrobe")
    amp, tau = xt_amplitude(pads, f["pulse"]["dt_ps"], f["ui_ps"])
    slope = min(sx["pad_slope_rise_mv_per_ps"], sx["pad_slope_fall_mv_per_ps"])
    pp = sx["pad_pred_ratio"] * sx["gain_pp"] * amp / slope
    return {"pp_ps": pp, "amplitude_mv": amp, "tau_ps": tau, "slope_mv_per_ps": slope,
            "gain": sx["gain_pp"], "pad_pred_ratio": sx["pad_pred_ratio"],
            "source": "model.strobe: fit strobe_xt pad_pred_ratio x gain_pp x the summed "
                      "|pulse.xtalk_pad_mv cursors| at the neighbours' worst delay / the smaller "
                      "strobe_xt pad slope"}
