import numpy as np
import pytest
from catrak.eye import eye, EyeError
from model.prbs import prbs7

UI = 83.333e-12


def nrz(bits, a, tr, delay, jitter=None, dt=0.5e-12, h1=0.0):
    """Linear-edge NRZ of amplitude +-a, 0-100% rise tr, launched with `delay`; optional
    per-edge time shift (s) and a first post-cursor h1 (fraction of a)."""
    n = len(bits)
    t = np.arange(0, (n + 4) * UI + delay, dt)
    sym = 2.0 * np.asarray(bits, float) - 1.0
    lvl = sym.copy()
    lvl[1:] = sym[1:] + h1 * sym[:-1]
    v = np.full(t.shape, lvl[0] * a)
    for k in range(1, n):
        if lvl[k] == lvl[k - 1]:
            continue
        te = delay + k * UI + (jitter[k] if jitter is not None else 0.0)
        frac = np.clip((t - (te - tr / 2)) / tr, 0, 1)
        v = v + (lvl[k] - lvl[k - 1]) * a * frac
    return t, v


def test_clean_eye_height_and_width():
    b = prbs7(200, 0x7F)
    t, v = nrz(b, 0.1, 20e-12, 300e-12)
    e = eye(t, v, b, 0.0, UI, (1e-9, t[-1] - 1e-10), 2e-9)
    assert e["height_v"] == pytest.approx(0.2, rel=0.02)
    # zero-threshold width of clean symmetric edges is a full UI
    assert e["width_ui"] == pytest.approx(1.0, abs=2 / 64)


def test_jitter_narrows_width_by_its_peak_to_peak():
    b = prbs7(200, 0x7F)
    rng = np.random.default_rng(1)
    j = rng.choice([-10e-12, 10e-12], size=len(b))
    t, v = nrz(b, 0.1, 20e-12, 300e-12, jitter=j)
    e = eye(t, v, b, 0.0, UI, (1e-9, t[-1] - 1e-10), 2e-9)
    # edges spread over 20 ps: the opening at zero is UI - 20 ps = 0.76 UI
    assert e["width_ui"] == pytest.approx(0.76, abs=0.04)
    # bit k spans delay + [k, k+1] UI: its centre is 300 ps + 0.5 UI = 4.1 UI -> phase 0.1
    assert e["phase_ui"] == pytest.approx(0.1, abs=0.03)
    assert e["centre_s"] == pytest.approx(300e-12 + UI / 2, abs=3e-12)


def test_isi_post_cursor_reduces_height():
    b = prbs7(200, 0x21)
    t, v = nrz(b, 0.1, 10e-12, 200e-12, h1=0.25)
    e = eye(t, v, b, 0.0, UI, (1e-9, t[-1] - 1e-10), 2e-9)
    # levels +-a(1 +- h1): inner levels +-0.075, height 0.15
    assert e["height_v"] == pytest.approx(0.15, rel=0.03)


def test_swapped_polarity_gives_closed_eye():
    b = prbs7(200, 0x7F)
    t, v = nrz(b, 0.1, 20e-12, 300e-12)
    e = eye(t, -v, b, 0.0, UI, (1e-9, t[-1] - 1e-10), 2e-9)
    assert e["height_v"] < 0 and e["width_ui"] == 0.0


def test_garbled_input_fails():
    b = prbs7(50)
    with pytest.raises(EyeError):
        eye([], [], b, 0.0, UI, (0, 1e-9), 1e-9)
    with pytest.raises(EyeError):
        eye([0, 1e-12, 2e-12], [0.0, np.nan, 0.0], b, 0.0, UI, (0, 1e-9), 1e-9)
    with pytest.raises(EyeError):
        eye([0, 1e-12], [0.0, 0.0], [0, 2], 0.0, UI, (0, 1e-9), 1e-9)


def test_eye_union_takes_the_worst_run():
    from catrak.eye import eye_union
    b1 = prbs7(200, 0x7F)
    b2 = prbs7(200, 0x40)
    t1, v1 = nrz(b1, 0.1, 20e-12, 300e-12)
    t2, v2 = nrz(b2, 0.06, 20e-12, 300e-12)
    w = (1e-9, t1[-1] - 1e-10)
    e1 = eye(t1, v1, b1, 0.0, UI, w, 2e-9)
    u = eye_union([(t1, v1, b1, 0.0, w), (t2, v2, b2, 0.0, w)], UI, 2e-9)
    u2 = eye_union([(t2, v2, b2, 0.0, w), (t1, v1, b1, 0.0, w)], UI, 2e-9)
    # lowest 1 of the small run (+0.06) minus highest 0 of the small run (-0.06)
    assert u["height_v"] == pytest.approx(0.12, rel=0.03)
    assert u2["height_v"] == u["height_v"]
    assert e1["height_v"] == pytest.approx(0.2, rel=0.02)
    assert u["centre_s"] == pytest.approx(e1["centre_s"], abs=2e-12)


def test_crossing_jitter_peak_to_peak_and_rms():
    from catrak.eye import crossing_jitter
    b = prbs7(300, 0x7F)
    rng = np.random.default_rng(3)
    j = rng.choice([-4e-12, 4e-12], size=len(b))
    t, v = nrz(b, 0.1, 20e-12, 300e-12, jitter=j)
    r = crossing_jitter(t, v, UI, (1e-9, t[-1] - 1e-10))
    assert r["pp_s"] == pytest.approx(8e-12, abs=0.3e-12)
    assert r["rms_s"] == pytest.approx(4e-12, abs=0.3e-12)
    assert r["n"] > 100
    t0, v0 = nrz(b, 0.1, 20e-12, 300e-12)
    assert crossing_jitter(t0, v0, UI, (1e-9, t0[-1] - 1e-10))["pp_s"] < 0.2e-12
    with pytest.raises(EyeError):
        crossing_jitter(t, np.full_like(v, 0.1), UI, (1e-9, t[-1] - 1e-10))
