"""Eye height and width of an NRZ waveform whose sent bits are known.

For a trial delay tau, bit k (sent value s_k, launched at t0 + k*UI) is read at t0 + k*UI + tau.
The eye opening at tau is  h(tau) = min{v : s_k = 1} - max{v : s_k = 0}  over the bits in the window.
Eye height = max over tau of h(tau), at tau*; eye width = length of the contiguous run of tau around
tau* with h(tau) > 0 (the opening at the zero-difference threshold), in UI; the eye centre is the
middle of that run. Definitions follow the
usual eye-mask reading of a differential signal: height at the best phase, width at the decision level.
"""
import numpy as np


class EyeError(RuntimeError):
    pass


def eye(t, v, sent, t0, ui, window, tau_max, steps_per_ui=64):
    """Measure the eye.

    t, v    : sample times (s, increasing) and differential voltage (V)
    sent    : sent bits; bit k launched at t0 + k*ui
    window  : (t_start, t_end): only read instants inside it count
    tau_max : largest trial delay (s); trial delays run 0 .. tau_max in ui/steps_per_ui steps
    Returns dict(height_v, width_ui, centre_s, phase_ui, h, taus): centre_s is the middle of the
    open run (the eye centre, as a delay from launch), phase_ui that delay modulo ui, in UI.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    s = np.asarray(sent)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise EyeError("waveform is empty, garbled or not increasing in time")
    if s.size == 0 or not np.all((s == 0) | (s == 1)):
        raise EyeError("sent bits missing or not 0/1")
    if ui <= 0 or tau_max <= 0 or window[1] <= window[0]:
        raise EyeError("bad ui, tau_max or window")
    taus = np.arange(0.0, tau_max + 1e-18, ui / steps_per_ui)
    k = np.arange(s.size)
    h = np.full(taus.size, -np.inf)
    for i, tau in enumerate(taus):
        tr = t0 + k * ui + tau
        m = (tr >= window[0]) & (tr <= window[1]) & (tr >= t[0]) & (tr <= t[-1])
        ones = m & (s == 1)
        zeros = m & (s == 0)
        if ones.sum() < 4 or zeros.sum() < 4:
            continue
        vr = np.interp(tr[m], t, v)
        sm = s[m]
        h[i] = vr[sm == 1].min() - vr[sm == 0].max()
    if not np.any(np.isfinite(h)):
        raise EyeError("no trial delay had both ones and zeros inside the window")
    best = int(np.argmax(h))
    if h[best] <= 0:
        return {"height_v": float(h[best]), "width_ui": 0.0, "centre_s": float(taus[best]),
                "phase_ui": float((taus[best] % ui) / ui), "h": h, "taus": taus}
    lo = best
    while lo > 0 and h[lo - 1] > 0:
        lo -= 1
    hi = best
    while hi < taus.size - 1 and h[hi + 1] > 0:
        hi += 1
    width = (hi - lo + 1) / steps_per_ui
    centre = 0.5 * (taus[lo] + taus[hi])
    return {"height_v": float(h[best]), "width_ui": float(width), "centre_s": float(centre),
            "phase_ui": float((centre % ui) / ui), "h": h, "taus": taus}
