"""The detector's lock point at held codes, and its sensitivity to the TX clock's duty error.

Lock point (as catrak.lane reads it from the votes): with the delay code and the cal code held,
the strobe shift s* (ps, positive: later) at which a qualified decision of the bit votes +1 with
probability 1/2, Slice.pd_p_plus(bit, code, cal, shift_ps=s*) = 0.5 (a loop that counts +1 per
late and -1 per early vote holds there), and the lock point is the samplers' midpoint against the
eye centre at that shift:
    L = phase_ps(bit, code, shift_ps=s*) + odd_ps / 2
(phase_ps: the even sampler against its bit's eye centre; the odd sampler sits odd_ps later
against its own bit's), wrapped into [-UI/2, UI/2): the nearest eye centre, as the lane reads it
(the model's phase at a code may be a UI off, where the even sampler takes the other bit). The root is taken where the vote probability crosses 1/2 from the side
of the gain's sign at -SEARCH_PS to the other at +SEARCH_PS around s = 0; a bracket with no
crossing (the balance beyond the search, or inside a stretch outside the capture range where the
vote is random) raises LockError.

Duty sensitivity (ps of lock per ps of duty, codes held). The TX clock's duty error is clk6g's
high time less half its period (fit.tx.clk_high_ps - ui_ps). A fit's duty error moved by +-d
(d = DUTY_STEP_PS) gives lock points L+ and L-, and the figure is (L+ - L-) / (2 d):
  data    tx.clk_high_ps +- d: the serialiser's bits launched on clk6g's rising edge last d
          longer, those launched on its falling edge d shorter; the eye centres move with the
          grid, and the edge from the even bit to the odd bit (the only one the detector sees)
          moves by +-d/2 against them (Slice.dcd_ps, model.slice's docstring). So the data share
          is +1/2 where the even sampler takes a rising-edge bit and -1/2 where it takes the
          other kind, while the balance stays inside the capture range.
  strobe  jitter.duty_err_ps +- d and timing.eye_minus_ckib_ps -+ d: the strobe transmitter
          carries clk6g's high time, so cki's high time moves by d and ckib (dqs_i's inverse,
          cells/dqs_dist.sp) rises d later. The detector's window centre (cki rise + (UI + duty
          error) / 2) and the samplers' midpoint both move by d/2: the share is 0 in the model.
  total   both at once, the TX clock's duty error reaching the data serialiser and the strobe
          transmitter one to one (lock_ps_per_duty_ps).
A fit without the serialiser's figures (tx.clk_high_ps, tx.clk_to_dout_fall_ps,
timing.eye_minus_cki_t6_ps) has a uniform bit grid and no data share: DutyError.

Lock error (lock_error, the placement term of the timing margin in model.ber and model.budget):
|L| of bit 0 at the model's trained codes (model.tracking.train_codes: the delay code nearest
the bits' eye centres, then the cal code whose vote balance lies nearest that sampling point),
or at given codes (the logic's). It is where the detector's null, through the calibration's
discrete codes, holds the samplers against their eye centre, as the lane reads its own lock
point from the votes (catrak.lane lock_error_ps).
"""
import copy

from scipy.optimize import brentq

from .fit import ensure
from .slice import Slice

SEARCH_PS = 20.0      # the strobe shift searched for the balance, each way (a quarter UI at 12 Gb/s)
DUTY_STEP_PS = 1.0    # the duty error's step each way for the sensitivity


class LockError(ValueError):
    pass


class DutyError(ValueError):
    pass


def lock_point(plant, bit, code, cal, search_ps=SEARCH_PS):
    """Dict(shift_ps, lock_point_ps, even_phase_ps): the vote balance with the codes held (see
    the module's docstring). LockError where no balance lies within +-search_ps."""
    sgn = 1.0 if plant.pd_gain > 0 else -1.0

    def f(s):
        return sgn * (plant.pd_p_plus(bit, code, cal, shift_ps=s) - 0.5)

    lo, hi = f(-search_ps), f(search_ps)
    # with a positive gain the votes say "late strobe" (+1) while the strobe is early
    if not (lo > 0 > hi):
        raise LockError(f"no vote balance within +-{search_ps} ps of delay code {code}, cal {cal} "
                        f"(vote excess {lo:+.3f} at -{search_ps} ps, {hi:+.3f} at +{search_ps} ps)")
    s = float(brentq(f, -search_ps, search_ps, xtol=1e-4))
    ph = plant.phase_ps(bit, code, shift_ps=s)
    lp = ph + plant.odd_ps / 2
    lp = (lp + plant.ui / 2) % plant.ui - plant.ui / 2
    return {"shift_ps": s, "even_phase_ps": ph, "lock_point_ps": float(lp)}


def _moved(fit, d, data, strobe):
    g = copy.deepcopy(ensure(fit))
    if data:
        if g["tx"].get("clk_high_ps") is None or g["tx"].get("clk_to_dout_fall_ps") is None \
                or g["timing"].get("eye_minus_cki_t6_ps") is None:
            raise DutyError("the fit has no serialiser duty figures (tx.clk_high_ps, "
                            "tx.clk_to_dout_fall_ps, timing.eye_minus_cki_t6_ps)")
        g["tx"]["clk_high_ps"] += d
    if strobe:
        if g["jitter"].get("duty_err_ps") is None or g["timing"].get("eye_minus_ckib_ps") is None:
            raise DutyError("the fit has no strobe duty figures (jitter.duty_err_ps, "
                            "timing.eye_minus_ckib_ps)")
        g["jitter"]["duty_err_ps"] += d
        g["timing"]["eye_minus_ckib_ps"] -= d
    return g


def _plant(fit, seed, dskw):
    sl = Slice(fit, seed=seed)
    if dskw is not None:
        sl.set_dskw_codes(dskw)
    return sl


def duty_sensitivity(fit, code, cal, bit=0, seed=1, step_ps=DUTY_STEP_PS, dskw=None):
    """Dict of lock_point_ps (at the fit as it is) and lock_ps_per_duty_ps (total),
    lock_ps_per_duty_data_ps, lock_ps_per_duty_strobe_ps: ps of lock point per ps of the TX
    clock's duty error, codes held (module docstring); dskw: the sixteen read deskew codes held
    with them (None: every bit at 32, the reset value)."""
    if not step_ps > 0:
        raise DutyError(f"duty step {step_ps} must be positive")
    f = ensure(fit)
    out = {"lock_point_ps": lock_point(_plant(f, seed, dskw), bit, code, cal)["lock_point_ps"]}
    for name, data, strobe in (("lock_ps_per_duty_ps", True, True),
                               ("lock_ps_per_duty_data_ps", True, False),
                               ("lock_ps_per_duty_strobe_ps", False, True)):
        lp = [lock_point(_plant(_moved(f, sg * step_ps, data, strobe), seed, dskw), bit, code,
                         cal)["lock_point_ps"] for sg in (+1, -1)]
        out[name] = (lp[0] - lp[1]) / (2 * step_ps)
    return out


def lock_error(fit, codes=None, bit=0, seed=1, plant=None, codes_from=None):
    """Dict(lock_point_ps, lock_error_ps, code, cal, source): the lock point of `bit` against its
    eye centre at codes (code, cal list), or at the model's trained codes (module docstring).
    plant: a Slice of this fit and seed already built (else one is); codes_from: where the given
    codes came from, for the source. LockError where no vote balance lies in reach."""
    from .tracking import train_codes
    sl = Slice(ensure(fit), seed=seed) if plant is None else plant
    if codes is None:
        code, cal = train_codes(sl)
        how = "the model's trained codes"
    else:
        code, cal = codes
        how = codes_from or "the codes given"
    lp = lock_point(sl, bit, code, cal[bit])["lock_point_ps"]
    return {"lock_point_ps": lp, "lock_error_ps": abs(lp), "code": int(code), "cal": list(cal),
            "source": f"model.lock: bit {bit}'s lock point against its eye centre at {how} "
                      f"(delay code {code}, cal {cal[bit]})"}
