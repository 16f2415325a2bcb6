"""The victim's received waveform at the sampler input (outp - outn) for any bit stream.

Two forms, chosen by what the fit holds:
  linear  outp - outn = low + sum_k b[n-k] p(t - k UI), p = fit.pulse.victim_mv (superposition of
          the measured pulse at the amplifier's output);
  pad     when the fit also holds the pulse at the receiver's pad (pulse.pad_mv, pad_low_mv) and
          rx_amp's DC transfer (amp.transfer, amp.vref_mv): the pad is linear in the bits
          (pad = pad_low + sum_k b[n-k] q(t - k UI), q = pulse.pad_mv), rx_amp's transfer T is
          applied to pad - vref sample by sample, then its output dynamics: a delay d and two
          real poles tau1, tau2 (a Hammerstein model). d, tau1 and tau2 are fitted in this run to
          the measured victim_mv (least absolute error, which leaves out the samplers' kickback
          spikes that the measured pulse holds at its own clock's instants). The amplifier
          compresses below vref, which the linear form cannot show (fit.pulse.linearity_pct).
Times ps on the fit's dt grid, levels mV. `aperture_ps` adds a moving average of that width
(the sampler's aperture) to the output.

The serialiser's edges (`dcd_ps`, see serialiser_dcd_ps, or a table `edge_ps`): the fit's pulses
are of a bit exactly one UI long, launched from a bench source, but tx_ser8 launches the bits on
both edges of clk6g (kind 0: on its rising edge, kind 1: on its falling edge, alternating), and
its dout edge comes at n UI + e[kind][polarity] against the uniform grid n UI that the lane's eye
reads every bit on (polarity 0 rising, 1 falling). With the duty-cycle distortion (dcd_ps: e =
-dcd for kind 0, +dcd for kind 1) a kind-0 bit lasts UI + 2 dcd and a kind-1 bit UI - 2 dcd.
With the step that the pulse implies, s(t) = sum_{k>=0} q(t - k UI) (q the pulse the form superposes: the pad's,
or the output's in the linear form; held at its mean past the pulse's end), a stream is

    x(t) = x_low + sum_n (b_n - b_{n-1}) s(t - n UI - e[kind_n][pol_n])

(the uniform pulse superposition at e = 0). The worst patterns (`worst`) are chosen by the sign
of each bit's cursor with the kinds' mean edges, q_k(t) = s(t - a_k) - s(t - UI - a_{1-k}),
a_k = (e[k][0] + e[k][1]) / 2, for a victim of either kind, and each is run through the stream
above; the worst 1 (0) is the lower (higher) of the two kinds, as an eye read on the uniform grid
takes both. (This is exact for edges that depend on the kind alone, as dcd_ps gives them; with
polarity-dependent edges the pattern choice is the linearised one, and the levels are those of
the chosen patterns: tests/test_model_dcd.py finds them within 0.3 mV of every pattern of nine
bits for the ss-like table, not a proof.)

Worst cases (`worst`) on the uniform grid: in the linear form the peak-distortion formula; in the
pad form the output rises with every pad sample (T is monotonic, the poles' impulse response is
positive), so the worst 1 at an instant is the pattern with the other bits at 1 exactly where
their cursor is negative (the pad pulse through the output's delay and poles, linearised), and the
worst 0 where it is positive: each such pattern is run through the model.
"""
import numpy as np
from scipy.optimize import minimize
from scipy.signal import lfilter

_DYN_CACHE = {}
EPS_MV = 0.01


def _poles(x, taus, dt):
    """Two cascaded one-pole low-passes (time constants taus, ps) on samples x (dt apart),
    starting settled at x[0]."""
    y = np.asarray(x, float)
    for tau in taus:
        if tau <= 1e-3:
            continue
        a = np.exp(-dt / tau)
        y = lfilter([1 - a], [1, -a], y - y[0]) + y[0]
    return y


def _delay(y, d, dt):
    t = np.arange(y.size) * dt
    return np.interp(t - d, t, y, left=y[0], right=y[-1])


def _box(y, width_ps, dt):
    n = int(round(width_ps / dt)) if width_ps else 0
    if n <= 1:
        return y
    k = np.ones(n) / n
    z = np.convolve(np.concatenate([np.full(n, y[0]), y, np.full(n, y[-1])]), k, mode="same")
    return z[n:-n]


def serialiser_dcd_ps(f):
    """The serialiser's even/odd distortion at dout from the 1010 figures, ps, and its source:

        dcd = (t_high + d_f - d_r - UI) / 2

    t_high: clk6g's high time (fit tx.clk_high_ps), d_r, d_f: clk6g's rising (falling) edge to
    the dout edge it launches with 1010 (tx.clk_to_dout_ps, tx.clk_to_dout_fall_ps), all from the
    tx deck with the lane's TX clock buffer (catrak.characterise). A bit launched on clk6g's
    rising edge lasts t_high + d_f - d_r = UI + 2 dcd. (0.0, reason) where the fit lacks them."""
    tx = f["tx"]
    if tx.get("clk_high_ps") is None or tx.get("clk_to_dout_fall_ps") is None:
        return 0.0, "not in the fit (tx.clk_high_ps, tx.clk_to_dout_fall_ps): uniform bit grid"
    d = 0.5 * (tx["clk_high_ps"] + tx["clk_to_dout_fall_ps"] - tx["clk_to_dout_ps"] - f["ui_ps"])
    if not abs(d) < 0.25 * f["ui_ps"]:
        raise ValueError(f"serialiser duty-cycle distortion {d:.2f} ps is not a fraction of a UI")
    return float(d), ("fit: (tx.clk_high_ps + tx.clk_to_dout_fall_ps - tx.clk_to_dout_ps - "
                      "ui_ps) / 2")


def serialiser_edges_ps(f):
    """The serialiser's dout edges against the uniform bit grid, ps: ((kind 0 rising, kind 0
    falling), (kind 1 rising, kind 1 falling)), the spread of the edges within each of the four
    (ps, peak to peak) and the source. With the fit's tx.dout_edge_ps (catrak.characterise's ser
    deck: PRBS7 words into tx_ser8; each dout edge's delay from the clk6g edge that launched it,
    the middle of each group's range, and the largest peak to peak within a group)

        e[0][p] = d_p,on_rise - g,    e[1][p] = t_high + d_p,on_fall - UI - g,
        g = (d_r + t_high + d_f - UI) / 2          (the fit's DQ grid, from the 1010 deck)

    so that the table is against the same grid as the fit's timing (tx.dq_grid_ps); without it,
    e = -dcd for kind 0 and +dcd for kind 1 (serialiser_dcd_ps, the 1010 figures alone) and no
    spread."""
    tx = f["tx"]
    ed = tx.get("dout_edge_ps")
    if ed is None:
        d, src = serialiser_dcd_ps(f)
        return ((-d, -d), (d, d)), 0.0, src
    ui = f["ui_ps"]
    g = 0.5 * (tx["clk_to_dout_ps"] + tx["clk_high_ps"] + tx["clk_to_dout_fall_ps"] - ui)
    e = ((ed["rise_on_rise_ps"] - g, ed["fall_on_rise_ps"] - g),
         (tx["clk_high_ps"] + ed["rise_on_fall_ps"] - ui - g,
          tx["clk_high_ps"] + ed["fall_on_fall_ps"] - ui - g))
    if not all(abs(x) < 0.25 * ui for row in e for x in row):
        raise ValueError(f"serialiser edges {e} ps against the grid are not a fraction of a UI")
    return e, ed["spread_ps"], ("fit: tx.dout_edge_ps (PRBS7 ser deck, by kind and polarity) "
                                "against the grid of tx.clk_to_dout_ps, clk_high_ps, "
                                "clk_to_dout_fall_ps")


class Receiver:
    """The victim's path from a bit stream to outp - outn (see the module's docstring)."""

    def __init__(self, f, aperture_ps=0.0, dcd_ps=0.0, edge_ps=None):
        p = f["pulse"]
        self.dt = p["dt_ps"]
        self.ui = f["ui_ps"]
        self.low = p["low_mv"]
        self.aperture = aperture_ps or 0.0
        self.mode = "pad" if p.get("pad_mv") is not None and f["amp"].get("transfer") else "linear"
        self.victim = np.asarray(p["victim_mv"], float)
        if self.mode == "linear":
            # the aperture on the pulse itself (linear: the same as on the waveform)
            self.victim = _box(self.victim, self.aperture, self.dt)
        if self.mode == "pad":
            self.pad = np.asarray(p["pad_mv"], float)
            self.pad_low = p["pad_low_mv"]
            tr = f["amp"]["transfer"]
            self.t_in = np.asarray(tr["in_minus_vref_mv"], float)
            self.t_out = np.asarray(tr["out_mv"], float)
            self.vref = f["amp"]["vref_mv"]
            key = (self.pad.tobytes(), self.victim.tobytes(), self.t_out.tobytes(), self.dt)
            if key not in _DYN_CACHE:
                _DYN_CACHE[key] = self._fit_dynamics()
            self.dyn = _DYN_CACHE[key]
            self.low = float(self.T(self.pad_low - self.vref))
        self.n_pulse = len(self.victim if self.mode == "linear" else self.pad)
        self._waves = {}
        self.k_max = int(np.ceil(self.n_pulse * self.dt / self.ui)) + 1
        if edge_ps is None:
            d = float(dcd_ps or 0.0)
            edge_ps = ((-d, -d), (d, d))
        e = np.asarray(edge_ps, float)
        if e.shape != (2, 2) or not np.all(np.isfinite(e)) or np.any(np.abs(e) >= 0.25 * self.ui):
            raise ValueError(f"edge_ps / dcd_ps {edge_ps} must be 2 x 2 finite offsets under a "
                             "quarter UI")
        self.edge = e
        self.uniform = not np.any(e)
        self.a = e.mean(1)                       # each kind's mean edge
        self.dcd = float(0.5 * (self.a[1] - self.a[0]))
        if not self.uniform:
            self._step = self._step_samples()
            self._kinds = self._kind_pulses()
            self.k_max += 1            # the kinds' pulses reach a UI and an edge past the uniform one

    # ---- the serialiser's edges
    def _step_fn(self):
        """s(x) for any x: the step the uniform pulse implies, held at its mean past its end."""
        q = self.victim if self.mode == "linear" else self.pad
        tq = np.arange(q.size) * self.dt
        span = q.size * self.dt + 2 * self.ui
        kk = np.arange(int(np.ceil(span / self.ui)) + 2)
        # past the pulse's end the sum is periodic in a UI (zero ripple for an exact one-UI
        # bit's pulse, a little from the samples): the step is held at its mean there
        big = np.nonzero(np.abs(q) > 1e-3 * np.max(np.abs(q)))[0]
        x_set = (big[-1] if big.size else 0) * self.dt + self.ui
        xs = x_set - self.ui + np.arange(int(round(self.ui / self.dt))) * self.dt
        settled = float(np.interp(xs[:, None] - kk[None, :] * self.ui, tq, q, left=0.0,
                                  right=0.0).sum(1).mean())

        def step(x):
            x = np.asarray(x, float)
            v = np.interp(x[:, None] - kk[None, :] * self.ui, tq, q, left=0.0, right=0.0).sum(1)
            return np.where(x > x_set, settled, v)
        return step, x_set, settled

    def _step_samples(self):
        """(t, s) on the dt grid from 0 to the settled part, s = 0 before 0."""
        step, x_set, settled = self._step_fn()
        t = np.arange(int(np.ceil(x_set / self.dt)) + 2) * self.dt
        return t, step(t), settled

    def _kind_pulses(self):
        """(t0, q_0, q_1): the kinds' pulses with their mean edges on the dt grid from t0 < 0."""
        step = self._step_fn()[0]
        q = self.victim if self.mode == "linear" else self.pad
        m = float(np.max(np.abs(self.a)))
        lead = int(np.ceil(m / self.dt)) + 1
        n = q.size + lead + int(np.ceil((self.ui + m) / self.dt)) + 1
        t = (np.arange(n) - lead) * self.dt
        a0, a1 = self.a
        return (t[0], step(t - a0) - step(t - self.ui - a1), step(t - a1) - step(t - self.ui - a0))

    def _pulse_of(self, kind):
        """(time base, pulse) of a bit of kind 0 or 1 with the kinds' mean edges; the uniform
        pulse on the uniform grid."""
        q = self.victim if self.mode == "linear" else self.pad
        if self.uniform:
            return np.arange(q.size) * self.dt, q
        t0, q0, q1 = self._kinds
        return t0 + np.arange(q0.size) * self.dt, (q0 if kind == 0 else q1)

    # ---- the pad form
    def T(self, x):
        """rx_amp's DC transfer: outp - outn (mV) for pad - vref (mV); straight beyond its ends."""
        x = np.asarray(x, float)
        y = np.interp(x, self.t_in, self.t_out)
        lo = (self.t_out[1] - self.t_out[0]) / (self.t_in[1] - self.t_in[0])
        hi = (self.t_out[-1] - self.t_out[-2]) / (self.t_in[-1] - self.t_in[-2])
        y = np.where(x < self.t_in[0], self.t_out[0] + lo * (x - self.t_in[0]), y)
        return np.where(x > self.t_in[-1], self.t_out[-1] + hi * (x - self.t_in[-1]), y)

    def _out(self, pad_wave, d, t1, t2):
        y = _poles(self.T(pad_wave - self.vref), (t1, t2), self.dt)
        return _delay(y, d, self.dt)

    def _fit_dynamics(self):
        n = min(self.pad.size, self.victim.size)
        lead = int(round(4 * self.ui / self.dt))
        wave = np.concatenate([np.full(lead, self.pad_low), self.pad_low + self.pad[:n]])
        base = float(self.T(self.pad_low - self.vref))
        m = slice(lead, lead + min(n, int(round(600.0 / self.dt))))
        target = self.victim[: m.stop - lead]

        def cost(q):
            d, t1, t2 = q
            if d < -20 or t1 < 0 or t2 < 0 or t1 > 60 or t2 > 60:
                return 1e9
            return float(np.mean(np.abs(self._out(wave, d, t1, t2)[m] - base - target)))

        best = None
        for q0 in ((2.0, 6.0, 2.0), (0.0, 10.0, 0.5), (5.0, 3.0, 3.0)):
            r = minimize(cost, q0, method="Nelder-Mead",
                         options={"xatol": 0.01, "fatol": 1e-3, "maxiter": 600})
            if best is None or r.fun < best.fun:
                best = r
        d, t1, t2 = (float(v) for v in best.x)
        res = self._out(wave, d, t1, t2)[m] - base - target
        return {"delay_ps": d, "tau1_ps": max(t1, t2), "tau2_ps": min(t1, t2),
                "mean_abs_mv": float(np.mean(np.abs(res))),
                "rms_mv": float(np.sqrt(np.mean(res ** 2))),
                "median_abs_mv": float(np.median(np.abs(res)))}

    # ---- waveforms and levels
    def waveform(self, bits, n_before=0, first_kind=0):
        """outp - outn on the dt grid for the bit stream `bits` (bit m launched at m UI), after
        `n_before` settled zeros. Returns (t, v); t = 0 at bits[0]'s launch. With the
        serialiser's edges, bits[0] is of kind first_kind and the kinds alternate."""
        b = np.asarray(bits, float)
        lead = n_before * self.ui
        n_t = int(np.ceil((lead + (b.size + 2) * self.ui + self.n_pulse * self.dt) / self.dt))
        t = np.arange(n_t) * self.dt - lead
        acc = np.zeros(n_t)
        if self.uniform:
            q = self.victim if self.mode == "linear" else self.pad
            tp = np.arange(q.size) * self.dt
            for m in np.nonzero(b)[0]:
                acc += np.interp(t - m * self.ui, tp, q, left=0.0, right=0.0)
        else:
            ts, st, settled = self._step
            prev = np.concatenate([[0.0], b[:-1]])
            for m in np.nonzero(b != prev)[0]:
                rising = b[m] > prev[m]
                x = t - m * self.ui - self.edge[(m + first_kind) % 2][0 if rising else 1]
                acc += (1.0 if rising else -1.0) * np.interp(x, ts, st, left=0.0, right=settled)
        if self.mode == "linear":
            v = self.low + acc
        else:
            v = self._out(self.pad_low + acc, self.dyn["delay_ps"], self.dyn["tau1_ps"],
                          self.dyn["tau2_ps"])
        return t, (v if self.mode == "linear" else _box(v, self.aperture, self.dt))

    def levels(self, bits, taus, periodic=True):
        """L[i, n]: the level bit n of `bits` shows at taus[i] after its launch.

        periodic: `bits` is one period of an endless stream (every bit with its true neighbours);
        else the stream starts after settled zeros and ends in zeros."""
        b = np.asarray(bits)
        taus = np.asarray(taus, float)
        n = b.size
        if periodic:
            reps = int(np.ceil((self.n_pulse * self.dt + taus.max() + self.ui) / (n * self.ui))) + 1
            stream = np.tile(b, reps + 1)
            first = reps * n
        else:
            stream, first = b, 0
        key = (stream.astype(np.uint8).tobytes(), periodic)
        if key not in self._waves:
            if len(self._waves) > 8:
                self._waves.clear()
            self._waves[key] = self.waveform(stream, n_before=4)
        t, v = self._waves[key]
        at = (first + np.arange(n))[None, :] * self.ui + taus[:, None]
        return np.interp(at, t, v)

    def worst(self, taus):
        """Victim-only worst 1 and worst 0 (mV) at each read instant taus (no crosstalk). With
        the serialiser's edges, the lower worst 1 and the higher worst 0 of a victim of either
        kind (the other bits' kinds alternating from it)."""
        taus = np.asarray(taus, float)
        if self.uniform:
            return self._worst_kind(taus, 0)
        a1, a0 = self._worst_kind(taus, 0)
        b1, b0 = self._worst_kind(taus, 1)
        return np.minimum(a1, b1), np.maximum(a0, b0)

    def _cursor_table(self, taus, ks, kind, lin):
        """C[i, m]: the cursor at taus[i] of the bit launched k_m UI before the victim, the
        victim of `kind` (the kinds alternate), from `lin(kind) -> (time base, pulse)`."""
        c = np.empty((taus.size, ks.size))
        for j, k in enumerate(ks):
            tp, q = lin((kind + int(k)) % 2)
            c[:, j] = np.interp(taus + k * self.ui, tp, q, left=0.0, right=0.0)
        return c

    def _worst_kind(self, taus, kind):
        ks = np.arange(-self.k_max, self.k_max + 1)
        if self.mode == "linear":
            c = self._cursor_table(taus, ks, kind, self._pulse_of)
            if self.uniform:
                main = c[:, ks == 0][:, 0]
                other = c[:, ks != 0]
                return (self.low + main + np.minimum(other, 0).sum(1),
                        self.low + np.maximum(other, 0).sum(1))
            return self._run_patterns(taus, ks, kind, c)

        # the sign of each cursor from the pad pulse through the output's dynamics (linearised)
        def lin(k):
            tp, q = self._pulse_of(k)
            y = _delay(_poles(np.concatenate([np.zeros(1), q]), (self.dyn["tau1_ps"],
                                                                 self.dyn["tau2_ps"]), self.dt),
                       self.dyn["delay_ps"], self.dt)[1:]
            return tp, y
        lins = {k: lin(k) for k in ((0,) if self.uniform else (0, 1))}
        c = self._cursor_table(taus, ks, kind, lambda k: lins[0 if self.uniform else k])
        return self._run_patterns(taus, ks, kind, c)

    def _run_patterns(self, taus, ks, kind, c):
        """Worst 1 and 0 at taus: each instant's pattern (the other bits at 1 where their cursor
        c is negative for a 1, positive for a 0) run through the model."""
        w1 = np.empty(taus.size)
        w0 = np.empty(taus.size)
        # bits of the worst pattern, k = -k_max .. k_max, launched at -k UI (k > 0: before);
        # cursors within EPS_MV of zero count as zero (sample noise, not a pattern)
        first = (kind + self.k_max) % 2          # the kind of the stream's first bit (k = k_max)
        for which, out in ((1, w1), (0, w0)):
            pats = ((c < -EPS_MV) if which == 1 else (c > EPS_MV)).astype(np.uint8)
            pats[:, ks == 0] = which
            uniq, inv = np.unique(pats, axis=0, return_inverse=True)
            inv = np.asarray(inv).reshape(-1)
            for u, pat in enumerate(uniq):
                sel = inv == u
                # stream in launch order: k = k_max first ... k = -k_max last
                tt, v = self.waveform(pat[::-1], n_before=4, first_kind=first)
                out[sel] = np.interp(self.k_max * self.ui + taus[sel], tt, v)
        return w1, w0

    def swing(self):
        """Long 1 minus long 0 as this model makes them (mV)."""
        t, v = self.waveform(np.ones(4 * self.k_max), n_before=4)
        return float(np.interp(3 * self.k_max * self.ui, t, v) - self.low)
