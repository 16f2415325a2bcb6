"""The Slice: sixteen DQ bits on one strobe at one corner, built from a fit dict.

This is the plant that the logic's cocotb benches close their loops around. Bit 0 is the lane's
own bit: no mismatch is drawn for it (its sampler trips are the fit's trip table, its detector
null the fit's null, zero amplifier offset and zero skew). Bits 1..15 draw, from
numpy.random.default_rng(seed), in this order for bit 1, then bit 2, ... bit 15:
    amp offset (mV at outp - outn)   N(0, fit.amp.offset_sigma_out_mv)
    even sampler offset (mV)         N(0, fit.sampler.offset_sigma_mv)
    odd sampler offset (mV)          N(0, fit.sampler.offset_sigma_mv)
    detector offset (ps)             N(0, fit.pcpd.offset_sigma_ps)
    DQ-to-DQS skew (ps)              N(0, assumed skew sigma, model.assumed)
(a null sigma in the fit falls back to model.assumed's figure, named in `sources`).

Conventions (ps, mV, us):
  phase   sampling point minus this bit's eye centre for the even sampler (cki rising):
          phase = delay[code] - delay[c0] - eye_minus_cki + shift + skew + drift(t), with
          drift = (dqs_ps_per_mv - dq_ps_per_mv) * (VDD(t) - vdd) (fit.timing) and
          c0, eye_minus_cki from fit.timing.eye_minus_cki_ps, shift = the centre eye_minus_cki is
          measured against (fit.timing.eye_centre_after_dout_ps, else the victim-only PRBS7
          eye's) minus the model's peak-distortion eye centre (neighbours switching, at their
          worst alignment). A positive skew is a bit whose DQ
          arrives early, so its strobe samples late. Each bit's own strobe instant adds
          bit_offset_ps(bit, dskw) (the bit's read deskew code dskw, 0..63; where a call gives
          none, the codes in force, Slice.dskw_codes, 32 for every bit until set):
          arrival[bit] - arrival[0] + dskw_delay[dskw] - dskw_delay[32] - dq_skew[bit], from the
          fit's bit_arrival_ps (16 floats, each bit's strobe arrival at code 32), dskw_delay_ps
          (64 floats, the deskew cell's delay by code) and dq_skew_ps (16 floats) where it has
          them; without them arrivals 0, a linear 0.5 ps a code and DQ skew 0, so that at code
          32 every bit samples where it did before the deskew code existed. A larger code samples
          the bit later. The odd sampler (ckib rising) sits
          (timing.eye_minus_cki_ps - timing.eye_minus_ckib_ps, wrapped into a UI) later against
          its own bit's centre (without eye_minus_ckib_ps: fit.jitter.duty_err_ps, as for a ckib
          that is cki's inverse).
  data    a sampler decides 1 when v + amp_offset + noise > trip[trim] + sampler_offset, v the
          received outp - outn at the sampling instant. v comes from the PRBS7 level table of the
          victim pulse (model.pulse), its swing scaled by VDD(t)/vdd, plus the two coupled
          neighbours' crosstalk (independent bits: its exact distribution), Gaussian voltage
          noise (sampler noise and the shared supply's droop as sigma worst/3) and Gaussian
          timing jitter (DQ random jitter, the strobe's TIE as sigma pp/6, the supply droop
          through dq_ps_per_mv as sigma worst/3). A sampling point more than half a UI off reads
          the nearest bit's eye (the logic's PRBS7 checker is self-synchronising), so the error
          is periodic in UI; around that point, jitter that crosses an edge reads the next
          bit's level against this bit's value.
  detector  a qualified decision (even bit != odd bit) sees one DQ edge inside its window. The
          window is its dqs_i pin's high time (cki's: 1 UI, from the even bit's sampling to the
          odd bit's), so its centre is cki's rise + (UI + duty error)/2; dqs_q only times the
          capacitors' reset (rx_pcpd's header). fit.pcpd.null_ps is measured against a bench
          dqs_q exactly UI/2 after dqs_i, i.e. against dqs_i + UI/2, so here
          delta = edge at the samplers' input - (cki rise + UI/2)
                = -phase + eps_n - xt_mean/slope_n
          (eps_n: the edge's zero crossing against the transition's nominal instant, eye centre
          - UI/2, for each transition n of PRBS7, computed at the slicer's threshold -amp_offset;
          xt: the crosstalk's mean shift). It votes +1 ("strobe early, raise the delay code")
          when delta > null + duty_err/2 + cal_ps[cal] + detector offset (null: fit.pcpd.null_ps
          for a rising edge, fit.pcpd.null_fall_ps for a falling one; duty_err: cki's high
          time less half a period, fit.jitter; the bench's dqs_i is taken at 50 %), with
          Gaussian noise of sigma sqrt((noise/gain)^2 + rj^2 + tie^2 + (xtalk sigma/slope)^2).
          Capture: x = delta - null
          is wrapped into [-UI/2, UI/2) (beyond half a UI the window holds the next edge, and
          the vote points to the next null, a UI away: the wrong way for this centre); where the
          wrapped x lies outside fit.pcpd.capture_ps (taken against the null at cal 8, so that
          it moves with the cal code and the offset) the vote is random (p = 0.5).
  crosstalk  the neighbours' launch grid sits at the delay that gives the peak-distortion eye's
          smallest width (model.eye), for the data and the detector alike.
"""
import numpy as np
from scipy.special import ndtr

from . import assumed
from . import supply
from .eye import eye_details, victim_eye
from .fit import ensure
from .pulse import Pulses

GH_X, GH_W = np.polynomial.hermite.hermgauss(9)
DSKW_MID = 32               # the read deskew's mid code (training starts every bit there)
DSKW_PS_PER_CODE = 0.5      # its delay a code where the fit has no table (bit_offset_ps)
GH_W = GH_W / np.sqrt(np.pi)
GH_X = GH_X * np.sqrt(2.0)


class SliceError(ValueError):
    pass


class Slice:
    """Sixteen DQ bits on one strobe at one corner, built from a fit dict."""

    n_bits = 16

    def __init__(self, fit, seed=1):
        f = ensure(fit)
        self.fit = f
        self.seed = int(seed)
        self.ui = f["ui_ps"]
        self.vdd = f["vdd"]
        self.corner = f["corner"]
        src = {}
        sa = f["sampler"]
        self.noise_mv, src["sampler noise"] = assumed.pick(
            sa["noise_mv_rms"], "sampler.noise_mv_rms", "sampler_noise_mv")
        sig_sa, src["sampler offset sigma"] = assumed.pick(
            sa["offset_sigma_mv"], "sampler.offset_sigma_mv", "sampler_offset_sigma_mv")
        ap, src["sampler aperture"] = assumed.pick(sa["aperture_ps"], "sampler.aperture_ps",
                                                  "aperture_ps")
        pd = f["pcpd"]
        if pd["offset_sigma_ps"] is not None:
            sig_pd, src["detector offset sigma"] = pd["offset_sigma_ps"], "fit: pcpd.offset_sigma_ps"
        else:
            sig_pd = assumed.value("pcpd_offset_mv") / abs(pd["gain_mv_per_ps"])
            src["detector offset sigma"] = assumed.reason("pcpd_offset_mv")
        sig_amp = f["amp"]["offset_sigma_out_mv"]
        src["amp offset sigma"] = "fit: amp.offset_sigma_out_mv"
        sig_skew = assumed.value("skew_sigma_ps")
        src["skew sigma"] = assumed.reason("skew_sigma_ps")
        j = f["jitter"]
        self.rj_ps, src["dq random jitter"] = assumed.pick(j["dq_rj_ps"], "jitter.dq_rj_ps",
                                                           "dq_rj_ps")
        tie, src["strobe TIE"] = assumed.pick(j["dqs_tie_pp_ps"], "jitter.dqs_tie_pp_ps",
                                              "dqs_tie_pp_ps")
        self.duty_ps, src["duty error"] = assumed.pick(j["duty_err_ps"], "jitter.duty_err_ps",
                                                       "duty_err_ps")
        # the odd sampler's clock (ckib rising) against one UI after cki rising: from the two
        # eye-centre figures of the fit where it has both, else the duty error (ckib = not cki)
        tmg = f["timing"]
        if tmg.get("eye_minus_ckib_ps") is not None:
            d = tmg["eye_minus_cki_ps"]["value"] - tmg["eye_minus_ckib_ps"]
            self.odd_ps = float((d + self.ui / 2) % self.ui - self.ui / 2)
            src["odd sampler's clock"] = "fit: timing.eye_minus_cki_ps - timing.eye_minus_ckib_ps"
        else:
            self.odd_ps = self.duty_ps
            src["odd sampler's clock"] = "the duty error (" + src["duty error"] + ")"
        # the serialiser's alternating bit lengths: a bit launched on clk6g's rising edge lasts
        # clk_high + (falling-edge delay - rising-edge delay), at dout; dcd_ps is half its excess
        # over a UI (the edge at its end comes dcd_ps late against a uniform grid, the one at its
        # start dcd_ps early). e6 (the high-half bit's eye centre against cki over the 6 GHz
        # period) tells which of the two the even sampler takes at a code.
        tx = f["tx"]
        if tx.get("clk_high_ps") is not None and tx.get("clk_to_dout_fall_ps") is not None \
                and tmg.get("eye_minus_cki_t6_ps") is not None:
            self.dcd_ps = 0.5 * (tx["clk_high_ps"] + tx["clk_to_dout_fall_ps"] -
                                 tx["clk_to_dout_ps"] - self.ui)
            self.e6 = tmg["eye_minus_cki_t6_ps"]
            src["serialiser duty-cycle distortion"] = ("fit: tx.clk_high_ps, clk_to_dout_ps, "
                                                       "clk_to_dout_fall_ps, "
                                                       "timing.eye_minus_cki_t6_ps")
        else:
            self.dcd_ps, self.e6 = 0.0, None
            src["serialiser duty-cycle distortion"] = "not in the fit: uniform bit grid"
        droop = supply.droop_worst_mv(self.corner)
        src["supply droop"] = f"{droop} mV worst: {supply.SOURCE}"
        swing = f["pulse"]["high_mv"] - f["pulse"]["low_mv"]
        self.sup_v_sigma = droop / (self.vdd * 1e3) * swing / 3.0
        self.sup_t_sigma = abs(f["timing"]["dq_ps_per_mv"]) * droop / 3.0
        self.tie_sigma = tie / 6.0
        self.sigma_t = float(np.sqrt(self.rj_ps ** 2 + self.tie_sigma ** 2 + self.sup_t_sigma ** 2))
        self.sigma_v = float(np.sqrt(self.noise_mv ** 2 + self.sup_v_sigma ** 2))
        self.sources = src
        self.sigmas = {"amp_offset_mv": sig_amp, "sampler_offset_mv": sig_sa,
                       "detector_offset_ps": sig_pd, "skew_ps": sig_skew}

        # mismatch: bit 0 none; bits 1..15 in the documented order
        n = self.n_bits
        self.amp_off_mv = np.zeros(n)
        self.sa_off_mv = np.zeros((n, 2))
        self.pd_off_ps = np.zeros(n)
        self.skew_ps = np.zeros(n)
        rng = np.random.default_rng(self.seed)
        for b in range(1, n):
            self.amp_off_mv[b] = rng.normal(0.0, sig_amp)
            self.sa_off_mv[b, 0] = rng.normal(0.0, sig_sa)
            self.sa_off_mv[b, 1] = rng.normal(0.0, sig_sa)
            self.pd_off_ps[b] = rng.normal(0.0, sig_pd)
            self.skew_ps[b] = rng.normal(0.0, sig_skew)

        # geometry
        tm = f["timing"]
        self.delay = np.asarray(f["dline"]["delay_ps"])
        self.code0 = tm["eye_minus_cki_ps"]["code"]
        self.eye_minus_cki = tm["eye_minus_cki_ps"]["value"]
        # None where the fit has no strobe figure at the lower supply (no ramp can run then)
        self.drift_ps_per_mv = None if tm["dqs_ps_per_mv"] is None else \
            tm["dqs_ps_per_mv"] - tm["dq_ps_per_mv"]
        self.q_minus_i = f["dline"]["q_minus_i_ps"]
        # each bit's own strobe instant (bit_offset_ps): the fit's figures where it has them (the
        # checked fit's, else the dict given: model.fit.check keeps only the keys it knows)
        raw = fit if isinstance(fit, dict) else {}
        self.bit_arrival = self._per_bit(f, raw, "bit_arrival_ps", n, np.zeros(n), src)
        self.dskw_delay = self._per_bit(f, raw, "dskw_delay_ps", 64,
                                        DSKW_PS_PER_CODE * (np.arange(64) - DSKW_MID), src)
        self.dq_skew = self._per_bit(f, raw, "dq_skew_ps", n, np.zeros(n), src)
        # the deskew codes in force where a call names none (a training's result, set by its user)
        self.dskw_codes = np.full(n, DSKW_MID, dtype=int)
        self.trip = np.asarray(sa["trip_mv"])
        # the detector's null for rising and for falling DQ edges (the fit's null_ps is the
        # rising edges'; its null_fall_ps the falling edges', where measured)
        self.null = pd["null_ps"]
        self.null_fall = pd["null_ps"] if pd.get("null_fall_ps") is None else pd["null_fall_ps"]
        src["detector null, falling edges"] = ("fit.pcpd.null_fall_ps" if pd.get("null_fall_ps")
                                               is not None else "fit.pcpd.null_ps (rising edges')")
        self.cal_ps = np.asarray(pd["cal_ps"])
        # capture range: fit.pcpd.capture_ps is in the detector's frame (DQ edge minus dqs_q, at
        # cal 8); the model holds it against the null, so that it moves with cal and offset
        self.capture = (pd["capture_ps"][0] - pd["null_ps"], pd["capture_ps"][1] - pd["null_ps"])
        self.pd_gain = pd["gain_mv_per_ps"]
        # the data samplers sample this long after their clock's crossing (0 where the fit has
        # no instants): phase_ps is taken at that instant, the detector's frame at the crossing
        self.inst_ps = pd.get("sampler_instant_ps") or 0.0
        self._ramp = None

        # eye of bit 0 (peak distortion, no aperture): the centre every phase is read against.
        # fit.timing's eye_minus_cki is measured against the centre the fit names
        # (timing.eye_centre_after_dout_ps; without it, the victim-only PRBS7 eye's centre); the
        # difference of the two centres moves it onto the model's eye centre.
        e = eye_details(f)
        self.centre_ps = e["centre_ps"]
        ref = f["timing"]["eye_centre_after_dout_ps"]
        if ref is None:
            ref = victim_eye(f)["centre_ps"]
            src["eye_minus_cki reference"] = "the victim-only PRBS7 eye's centre (model.eye)"
        else:
            src["eye_minus_cki reference"] = "fit: timing.eye_centre_after_dout_ps"
        self.centre_shift_ps = ref - self.centre_ps
        self.low = f["pulse"]["low_mv"]

        # data tables over one UI of phase around the centre, read through the aperture
        self.xt_shift_ps = e["xt_shift_width_ps"]
        self._pa = Pulses(f, aperture_ps=ap, xt_shift_ps=self.xt_shift_ps)
        # (phase -UI..+UI: a sampling point past half a UI reads the neighbouring bit's level,
        # judged against this bit)
        self._phi = np.arange(-self.ui, self.ui + 0.25, 0.25)
        self._lv, self._bits = self._pa.prbs_levels(self.centre_ps + self._phi)
        self._ones = self._bits.astype(bool)
        # crosstalk + noise CDF on a 1 ps grid of phase
        self._phx = np.arange(-self.ui, self.ui + 1.0, 1.0)
        self._u, self._cdf = self._cdf_tables(self._pa, self._phx, self.sigma_v)

        # detector: edges of each bit at its slicer threshold (-amp offset), with crosstalk
        p0 = Pulses(f, xt_shift_ps=self.xt_shift_ps)
        self._edges = []
        for b in range(n):
            ed = p0.edges(self.centre_ps, thr_mv=-self.amp_off_mv[b])
            if ed["eps"].size == 0:
                raise SliceError("the received DQ has no edge crossing: the eye is closed")
            nom = self.centre_ps - self.ui / 2
            xm, xs = self._xtalk_moments(p0, nom)
            slope = ed["slope"]
            shift = ed["eps"] - xm / slope
            sig = np.sqrt((self.noise_mv / abs(self.pd_gain)) ** 2 + self.rj_ps ** 2 +
                          self.tie_sigma ** 2 + (xs / np.abs(slope)) ** 2)
            # each transition's null: a rising edge of outp - outn (positive slope) against the
            # rising edges' null, a falling one against the falling edges'
            self._edges.append((shift, sig, np.where(slope > 0, self.null, self.null_fall)))

    @staticmethod
    def _per_bit(f, raw, key, n, default, src):
        v = f.get(key)
        if v is None:
            v = raw.get(key)
        if v is None:
            src[key] = "not in the fit: " + ("a linear 0.5 ps a code" if key == "dskw_delay_ps"
                                             else "0 for every bit")
            return np.asarray(default, float)
        a = np.asarray(v, float)
        if a.shape != (n,) or not np.all(np.isfinite(a)):
            raise SliceError(f"fit {key}: {n} finite numbers needed")
        src[key] = f"fit: {key}"
        return a

    def bit_offset_ps(self, bit, dskw=None):
        """Bit `bit`'s own strobe instant against the common delay-line instant, ps (later
        positive): its arrival against bit 0's, its deskew code's delay against code 32's, less
        its DQ skew (the module docstring). dskw None: the bit's code in force (dskw_codes)."""
        code = int(self.dskw_codes[bit]) if dskw is None else int(dskw)
        if not 0 <= code <= 63:
            raise SliceError(f"deskew code {dskw} outside 0..63")
        return float(self.bit_arrival[bit] - self.bit_arrival[0] + self.dskw_delay[code] -
                     self.dskw_delay[DSKW_MID] - self.dq_skew[bit])

    # ---- tables
    @staticmethod
    def _xtalk_moments(p, tau):
        m = 0.0
        v = 0.0
        for j in range(len(p.xtalk)):
            c, _ = p.cursors(np.array([tau]), j)
            m += 0.5 * c[0].sum()
            v += 0.25 * (c[0] ** 2).sum()
        return m, np.sqrt(v)

    def _cdf_tables(self, p, phis, sigma_v):
        """CDF of crosstalk + Gaussian noise, F_i(u) = P(X + N < u), at each phase phis[i]."""
        us, Fs = [], []
        for ph in phis:
            x, px = p.xtalk_pdf(self.centre_ps + ph)
            u, F = noisy_cdf(x, px, sigma_v)
            us.append(u)
            Fs.append(F)
        return us, Fs

    # ---- supply
    def set_ramp(self, pct, start_us=0.0, duration_us=1.0):
        """Put a supply ramp in force: VDD moves by pct % (signed) of vdd over duration_us. Fails
        on a fit without the strobe path's change with the supply (timing.dqs_ps_per_mv null)."""
        if self.drift_ps_per_mv is None:
            raise SliceError("a supply ramp needs timing.dqs_ps_per_mv, which this fit leaves out "
                             "(characterised without the strobe deck at vdd - 35 mV)")
        self._ramp = supply.Ramp(self.vdd, pct, start_us, duration_us)

    def clear_ramp(self):
        self._ramp = None

    def supply(self, t_us):
        """VDD (V) at time t_us under the ramp in force (default: none, the corner's vdd)."""
        return self.vdd if self._ramp is None else self._ramp(t_us)

    # ---- API
    def _check(self, bit, side=0, trim=None, code=None, cal=None):
        if not 0 <= int(bit) < self.n_bits:
            raise SliceError(f"bit {bit} outside 0..{self.n_bits - 1}")
        if side not in (0, 1):
            raise SliceError(f"side {side} must be 0 (even) or 1 (odd)")
        if trim is not None and not 0 <= int(trim) <= 31:
            raise SliceError(f"trim {trim} outside 0..31")
        if code is not None and not 0 <= int(code) <= 127:
            raise SliceError(f"code {code} outside 0..127")
        if cal is not None and not 0 <= int(cal) <= 15:
            raise SliceError(f"cal {cal} outside 0..15")

    def phase_ps(self, bit, code, t_us=0.0, shift_ps=0.0, dskw=None):
        """Sampling point (even sampler: cki rising plus the samplers' sampling instant) minus this
        bit's eye centre, ps; shift_ps moves the strobe later by that much (model.lock); dskw is
        the bit's read deskew code (None: the code in force, dskw_codes)."""
        self._check(bit, code=code)
        dv = (self.supply(t_us) - self.vdd) * 1e3
        drift = self.drift_ps_per_mv * dv if dv != 0 else 0.0
        off = self.bit_offset_ps(bit, dskw)      # exactly 0.0 at code 32 without the fit's figures
        return float(self.delay[int(code)] - self.delay[self.code0] - self.eye_minus_cki +
                     self.inst_ps + shift_ps +
                     self.centre_shift_ps + self.skew_ps[bit] + drift + off)

    def threshold_mv(self, bit, side, trim):
        """Trip point referred to the received outp - outn: trip + sampler offset - amp offset."""
        return float(self.trip[int(trim)] + self.sa_off_mv[bit, side] - self.amp_off_mv[bit])

    def sampler_p1(self, bit, side, trim):
        """Probability that sampler (bit, side) decides 1 with zero differential input (rx_amp's
        in shorted to vref): it sees the amp offset against trip + sampler offset, with noise."""
        self._check(bit, side, trim=trim)
        return float(ndtr(-self.threshold_mv(bit, side, trim) / self.noise_mv))

    def data_error_p(self, bit, side, code, trim, t_us=0.0, dskw=None):
        """Probability that a PRBS7 bit that this sampler decides is wrong, at delay code `code`
        (and the bit's deskew code dskw, None: the code in force, dskw_codes)."""
        self._check(bit, side, trim=trim, code=code)
        phi = self.phase_ps(bit, code, t_us, dskw=dskw) + (self.odd_ps if side else 0.0)
        return float(self._error_at(phi, self.threshold_mv(bit, side, trim),
                                    self.supply(t_us) / self.vdd))

    def _error_at(self, phi, thr, scale=1.0):
        # a sampling point more than half a UI off reads the nearest bit's eye (the checker
        # aligns to the stream it receives); jitter then spreads it around that point
        phi = phi - self.ui * np.round(phi / self.ui)
        ph = phi + self.sigma_t * GH_X
        # levels by linear interpolation in the fine phase table
        x = (ph - self._phi[0]) / (self._phi[1] - self._phi[0])
        i0 = np.clip(np.floor(x).astype(int), 0, self._phi.size - 2)
        w = (x - i0)[:, None]
        lv = (1 - w) * self._lv[i0] + w * self._lv[i0 + 1]
        lv = self.low + (lv - self.low) * scale
        ix = np.clip(np.rint(ph - self._phx[0]).astype(int), 0, self._phx.size - 1)
        pe = np.empty(ph.size)
        for g in range(ph.size):
            u, F = self._u[ix[g]], self._cdf[ix[g]]
            Fv = np.interp(thr - lv[g], u, F, left=0.0, right=1.0)
            pe[g] = np.mean(np.where(self._ones, Fv, 1.0 - Fv))
        return float(np.dot(GH_W, pe))

    def edge_in_window_ps(self, bit, code, t_us=0.0, shift_ps=0.0, dskw=None):
        """The duty-cycle distortion of the edge the detector sees (the one from the even bit
        to the odd bit) against the uniform bit grid: +dcd_ps where the even sampler takes a
        bit launched on clk6g's rising edge (the edge ends that bit), -dcd_ps where it takes
        the other kind."""
        if self.e6 is None or self.dcd_ps == 0.0:
            return 0.0
        ph6 = self.phase_ps(bit, code, t_us, shift_ps, dskw) + self.eye_minus_cki - self.e6
        return self.dcd_ps if int(np.round(ph6 / self.ui)) % 2 == 0 else -self.dcd_ps

    def pd_p_plus(self, bit, code, cal, t_us=0.0, shift_ps=0.0, dskw=None):
        """Probability that a qualified detector decision (even bit != odd bit) votes +1
        ("strobe early, raise the delay code"); 0.5 at the detector's null. shift_ps moves the
        strobe later by that much at the same codes (model.lock); dskw is the bit's read deskew
        code (None: the code in force, dskw_codes; the detector's clock is the bit's own,
        deskewed with its samplers')."""
        self._check(bit, code=code, cal=cal)
        # the detector's null and window are measured against the clock's crossing
        phi = self.phase_ps(bit, code, t_us, shift_ps, dskw) - self.inst_ps
        shift, sig, null_edge = self._edges[bit]
        null = null_edge + self.duty_ps / 2 + self.cal_ps[int(cal)] + self.pd_off_ps[bit]
        x = -phi + shift + self.edge_in_window_ps(bit, code, t_us, shift_ps, dskw) - null
        x = (x + self.ui / 2) % self.ui - self.ui / 2
        # a detector of reversed sign (negative measured gain) votes the other way
        p = ndtr(np.sign(self.pd_gain) * x / sig)
        p = np.where((x >= self.capture[0]) & (x <= self.capture[1]), p, 0.5)
        return float(np.mean(p))


def noisy_cdf(x, px, sigma, n_sigma=9.0):
    """CDF of X + N, X on the uniform grid x with probabilities px, N ~ N(0, sigma^2).

    Returns (u, F) on x's grid extended by n_sigma*sigma at both ends."""
    x = np.asarray(x, float)
    g = x[1] - x[0] if x.size > 1 else max(sigma / 20.0, 1e-3)
    m = int(np.ceil(n_sigma * sigma / g))
    L = x.size + 2 * m
    k = ndtr((np.arange(L) - m) * g / sigma)
    F = np.convolve(np.asarray(px, float), k)[:L]
    u = x[0] + (np.arange(L) - m) * g
    return u, np.clip(F, 0.0, 1.0)
