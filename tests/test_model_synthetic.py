"""The synthetic fit the model's tests run on (tests/cases/fit_synthetic_*.json).

SYNTHETIC: typed-in shapes and round figures of the right order for a test input, not a
measurement of any block and never a result. The files are made by synthetic_fit() below and this
test checks that the committed files are exactly what it makes (`python3 tests/test_model_synthetic.py`
rewrites them).
"""
import json
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
UI = 1000.0 / 12.0


def _step(t, a, td, t1, t2):
    """Two-pole step response of amplitude a, delay td (ps), poles t1 > t2 (ps)."""
    x = np.clip(t - td, 0.0, None)
    return a * (1.0 - (t1 * np.exp(-x / t1) - t2 * np.exp(-x / t2)) / (t1 - t2))


def synthetic_fit(corner="tt"):
    k = {"tt": 1.0, "ss": 1.35, "ff": 0.8}[corner]           # slowness
    g = {"tt": 1.0, "ss": 0.75, "ff": 1.12}[corner]           # swing
    vdd = {"tt": 0.7, "ss": 0.665, "ff": 0.735}[corner]
    temp = {"tt": 25, "ss": 100, "ff": 0}[corner]
    t = np.arange(0.0, 1000.0, 1.0)
    a = 370.0 * g
    td = 45.0 * k
    s = _step(t, a, td, 24.0 * k, 8.0 * k)
    victim = s - _step(t, a, td + UI, 24.0 * k, 8.0 * k)
    # far-end crosstalk of a capacitively coupled RC line: about the derivative of the victim's
    # pulse, 4 % of its peak, with a slow tail of the other sign
    dv = np.gradient(victim, t)
    x1 = 0.04 * a / np.max(np.abs(dv)) * dv + 0.01 * (victim - np.roll(victim, 20))
    x2 = 0.9 * x1
    delay = [143.3 * k + 1.58 * k * c for c in range(128)]
    trip = list(np.linspace(46.4, -43.6, 32) * (1.0 if corner != "ff" else 1.25))
    capdiff = np.array([-90.9, -77.8, -65.7, -54.2, -42.7, -32.2, -22.0, -12.0, -1.3, 8.6, 18.7,
                        28.8, 39.7, 50.6, 62.3, 74.5])
    gain = 8.4 / k
    cal = list(-(capdiff - capdiff[8]) / 8.4)
    return {
        "corner": corner, "vdd": vdd, "temp": temp, "wirescale": 1.0, "ui_ps": 83.333,
        "source": "SYNTHETIC test input made by tests/test_model_synthetic.py: typed-in shapes and "
                  "round figures, not a measurement and never a result",
        "pulse": {"dt_ps": 1.0, "victim_mv": [round(float(v), 4) for v in victim],
                  "xtalk_mv": [[round(float(v), 4) for v in x1], [round(float(v), 4) for v in x2]],
                  # the same at the pad: the amplifier's output pulses over a gain of 2.5
                  "xtalk_pad_mv": [[round(float(v) / 2.5, 4) for v in x1],
                                   [round(float(v) / 2.5, 4) for v in x2]],
                  "low_mv": -170.0 * g, "high_mv": 200.0 * g, "t_launch_ps": 300.0},
        # the serialiser's 1010 figures with no even/odd distortion (dcd = (clk_high +
        # clk_to_dout_fall - clk_to_dout - UI) / 2 = 0 exactly): the uniform bit grid
        "tx": {"clk_to_dout_ps": 40.0 * k, "clk_to_pad_ps": 60.0 * k, "clk_high_ps": 83.333,
               "clk_to_dout_fall_ps": 40.0 * k},
        "timing": {"eye_minus_cki_ps": {"code": 64, "value": 3.0},
                   "dq_ps_per_mv": -0.15 * k, "dqs_ps_per_mv": -0.9 * k,
                   "dq_ps_per_c": None, "dqs_ps_per_c": None},
        "dline": {"delay_ps": [round(d, 3) for d in delay], "q_minus_i_ps": 42.1 * k,
                  "step_max_ps": 1.89 * k},
        "sampler": {"trip_mv": [round(float(v), 3) for v in trip], "clk_to_q_ps": 31.0 * k,
                    "aperture_ps": 5.0 * k, "noise_mv_rms": 1.0, "offset_sigma_mv": 10.4},
        "amp": {"gain": 2.5 * g, "offset_sigma_in_mv": 2.0, "offset_sigma_out_mv": 5.0 * g},
        "pcpd": {"gain_mv_per_ps": round(gain, 4), "null_ps": 0.16,
                 "cal_ps": [round(float(v), 3) for v in cal], "offset_sigma_ps": 2.5 * k,
                 "capture_ps": [-40.0, 40.0]},
        "jitter": {"dq_rj_ps": 0.5, "dqs_tie_pp_ps": 2.0, "duty_err_ps": 0.5, "xtalk_dj_ps": None,
                   "kickback_mv": 1.2},
        "strobe_xt": {"neighbours": "shields", "driven_neighbours": 0,
                      "pad_slope_rise_mv_per_ps": round(5.0 / k, 4),
                      "pad_slope_fall_mv_per_ps": round(5.2 / k, 4), "shield_pp_mv": 6.0},
    }


def path(corner):
    return os.path.join(HERE, "cases", f"fit_synthetic_{corner}.json")


def test_committed_synthetic_fits_match_the_generator():
    for c in ("tt", "ss", "ff"):
        with open(path(c)) as f:
            got = json.load(f)
        assert got == json.loads(json.dumps(synthetic_fit(c)))
        assert got["source"].startswith("SYNTHETIC")


if __name__ == "__main__":
    for c in ("tt", "ss", "ff"):
        with open(path(c), "w") as f:
            json.dump(synthetic_fit(c), f, indent=0)
