"""Levels of the received PRBS7 at the sampler input (outp - outn), built from the fit's pulses.

The victim's levels come from model.receiver (linear superposition of the measured pulse, or the
pad's pulse through rx_amp's transfer when the fit holds them). In the linear form, with bit n
launched at n*UI
(t = 0 is the bit's start at the serialiser's dout, as the fit defines it), the victim level that
bit n shows at tau after its own launch is

    v_n(tau) = low_mv + sum_k b[n-k] * p(tau + k*UI)            (k over every cursor, pre and post)

where p is fit.pulse.victim_mv (all-zeros baseline subtracted) and b the PRBS7 bits. A coupled
neighbour j adds sum_k c[n-k] * x_j(tau + k*UI) with its own bits c. All times ps, levels mV.

Crosstalk is always linear at the amplifier's output (its pulses are small). `linearity()` states
the linear pulse's settled sum against the measured long-1 minus long-0 levels.
"""
import numpy as np

from model.prbs import PERIOD, prbs7

from .fit import ensure
from .receiver import Receiver


def _interp_pulse(p, dt, t):
    """p sampled at 0, dt, 2dt ...; zero before 0 and after its end."""
    idx = np.arange(len(p)) * dt
    return np.interp(t, idx, p, left=0.0, right=0.0)


def box(p, dt, width_ps):
    """Moving average of p over `width_ps` (a sampler's aperture), same length and time base."""
    if not width_ps or width_ps <= dt:
        return np.asarray(p, float)
    n = max(1, int(round(width_ps / dt)))
    k = np.ones(n) / n
    q = np.convolve(np.asarray(p, float), k)[: len(p)]
    # centre the window on the sampling instant
    return np.interp(np.arange(len(p)) * dt, np.arange(len(q)) * dt - (n - 1) * dt / 2, q)


class Pulses:
    """The fit's pulses on one time base, with the tables the eye, the BER and the Slice use.

    rx: the victim's path (model.receiver: linear superposition, or the pad pulse through
    rx_amp's transfer; dcd_ps or edge_ps: the serialiser's alternating bit lengths or its edges
    by kind and polarity, model.receiver; none: the fit's uniform bit grid); victim, xtalk: the fit's pulses at the amplifier's output (mV) at
    t = 0, dt, ...; ui: UI (ps); low: the settled long-0 level (mV).
    """

    def __init__(self, fit, aperture_ps=None, xt_shift_ps=0.0, dcd_ps=0.0, edge_ps=None):
        f = ensure(fit)
        p = f["pulse"]
        self.dt = p["dt_ps"]
        self.ui = f["ui_ps"]
        self.high = p["high_mv"]
        ap = aperture_ps or 0.0
        self.rx = Receiver(f, aperture_ps=ap, dcd_ps=dcd_ps, edge_ps=edge_ps)
        self.low = self.rx.low
        self.mode = self.rx.mode
        self.victim = box(p["victim_mv"], self.dt, ap)
        # neighbours' pulses delayed by xt_shift_ps against the victim's launch grid (their
        # bits' alignment with the victim's, which the lane does not fix: see model.eye)
        self.xt_shift = float(xt_shift_ps)
        xs = [box(x, self.dt, ap) for x in p["xtalk_mv"]]
        # (one UI longer whatever the shift, so that every shift gives the same time base)
        t = np.arange(max([len(x) for x in xs] + [0]) + int(np.ceil(self.ui / self.dt)) + 1) \
            * self.dt
        self.xtalk = [_interp_pulse(x, self.dt, t - self.xt_shift) for x in xs]
        self.t_end = max([len(self.victim), self.rx.n_pulse] + [len(x) for x in self.xtalk]) * self.dt
        self.k_max = int(np.ceil(self.t_end / self.ui)) + 1

    # ---- cursors
    def cursors(self, tau, which="victim"):
        """Cursor matrix C[i, m] = pulse(tau_i + k_m * UI) for k_m = -k_max .. k_max (mV).

        Returns (C, ks)."""
        tau = np.atleast_1d(np.asarray(tau, float))
        ks = np.arange(-self.k_max, self.k_max + 1)
        pul = self.victim if which == "victim" else self.xtalk[which]
        t = tau[:, None] + ks[None, :] * self.ui
        return _interp_pulse(pul, self.dt, t), ks

    def linearity(self):
        """Settled sum of the victim pulse (the step it implies) against high - low, mV, and the
        swing that the receiver model makes."""
        return {"pulse_sum_mv": float(np.sum(self.victim) * self.dt / self.ui),
                "high_minus_low_mv": self.high - self.low, "model_swing_mv": self.rx.swing()}

    # ---- PRBS7 levels
    def prbs_levels(self, tau, bits=None):
        """Victim levels L[i, n] (mV) of bit n of one PRBS7 period at tau_i after its launch.

        bits: one period (default PRBS7 from seed 0x7F; every seed is a rotation of it). The
        stream is periodic, so every bit sees its true neighbours."""
        b = np.asarray(prbs7(PERIOD) if bits is None else bits).astype(np.uint8)
        return self.rx.levels(b, np.atleast_1d(np.asarray(tau, float))), b

    def xtalk_cursors(self, tau):
        """For each neighbour, its cursor matrix at tau (list of (C, ks))."""
        return [self.cursors(tau, j) for j in range(len(self.xtalk))]

    def xtalk_pdf(self, tau, grid_mv=0.1):
        """Distribution of the summed crosstalk of every coupled neighbour at instant tau (ps),
        neighbours' bits independent and equally likely 0 or 1 (each cursor a two-point law).

        Returns (x grid in mV, probabilities) on a grid of grid_mv."""
        vals = []
        for j in range(len(self.xtalk)):
            c, _ = self.cursors(np.array([tau]), j)
            vals.extend(c[0][np.abs(c[0]) > 1e-6])
        return two_point_pdf(vals, grid_mv)

    def edges(self, centre_ps, thr_mv=0.0, bits=None, res_ps=0.25):
        """Zero (thr) crossings of the victim PRBS7 waveform at every transition of one period.

        A transition into bit n has its nominal instant at centre_ps - UI/2 after bit n's launch
        (centre_ps: the eye centre as a delay from launch). Returns dict with eps (crossing minus
        nominal, ps), slope (mV/ps at the crossing, signed), rising (bool) and n."""
        b = np.asarray(prbs7(PERIOD) if bits is None else bits)
        tau = np.arange(centre_ps - self.ui, centre_ps + 1e-9, res_ps)
        lv, b = self.prbs_levels(tau, b)
        out = {"eps": [], "slope": [], "rising": [], "n": []}
        nom = centre_ps - self.ui / 2
        for n in range(len(b)):
            if b[n] == b[n - 1]:
                continue
            v = lv[:, n] - thr_mv
            rising = bool(b[n] == 1)
            s = np.sign(v) if rising else -np.sign(v)
            # last crossing into the new bit's level before the centre
            cross = np.where((s[:-1] <= 0) & (s[1:] > 0))[0]
            if cross.size == 0:
                continue          # no crossing: the eye is closed there (handled by the caller)
            i = cross[np.argmin(np.abs(tau[cross] - nom))]
            t0 = tau[i] - v[i] * (tau[i + 1] - tau[i]) / (v[i + 1] - v[i])
            out["eps"].append(t0 - nom)
            out["slope"].append((v[i + 1] - v[i]) / (tau[i + 1] - tau[i]))
            out["rising"].append(rising)
            out["n"].append(n)
        return {k: np.asarray(v) for k, v in out.items()}


def two_point_pdf(values, grid_mv=0.1):
    """PDF of sum_i c_i * X_i with X_i independent, 0 or 1 with probability 1/2 each.

    Each c_i is rounded to the grid (grid_mv). Returns (x, p): grid (mV) and probabilities
    summing to 1; x[0] is the sum of the negative cursors."""
    dist = np.ones(1)
    base = 0.0
    for c in np.asarray(values, float):
        m = int(round(abs(c) / grid_mv))
        new = np.zeros(dist.size + m)
        new[: dist.size] += 0.5 * dist
        new[m:] += 0.5 * dist
        dist = new
        if c < 0:
            base -= m * grid_mv
    return base + np.arange(dist.size) * grid_mv, dist
