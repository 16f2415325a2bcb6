"""A missing or garbled fit fails with a clear error (model/fit.py, catrak/model_bench.py)."""
import copy
import json
import math
import os
import subprocess
import sys

import pytest

from model.fit import FitError, check, load

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FIT = os.path.join(HERE, "cases", "fit_synthetic_tt.json")


@pytest.fixture(scope="module")
def fit():
    with open(FIT) as f:
        return json.load(f)


def broken(fit, path, value=KeyError):
    f = copy.deepcopy(fit)
    d = f
    for k in path[:-1]:
        d = d[k]
    if value is KeyError:
        del d[path[-1]]
    else:
        d[path[-1]] = value
    return f


@pytest.mark.parametrize("path,value,msg", [
    (("pulse",), KeyError, "pulse"),
    (("pulse", "victim_mv"), KeyError, "pulse.victim_mv"),
    (("pulse", "victim_mv"), [1.0] * 10, "pulse.victim_mv"),
    (("pulse", "low_mv"), 500.0, "high_mv"),
    (("pulse", "dt_ps"), 0.0, "dt_ps"),
    (("timing", "eye_minus_cki_ps"), 3.0, "eye_minus_cki_ps"),
    (("timing", "eye_minus_cki_ps", "code"), 200, "code"),
    (("timing", "dqs_ps_per_mv"), "fast", "dqs_ps_per_mv"),
    (("timing", "dq_ps_per_mv"), None, "dq_ps_per_mv"),
    (("timing", "dq_ps_per_mv"), math.nan, "dq_ps_per_mv"),
    (("dline", "delay_ps"), [1.0] * 127, "128"),
    (("sampler", "trip_mv"), list(range(32)), "fall"),
    (("sampler", "noise_mv_rms"), "1 mV", "noise_mv_rms"),
    (("pcpd", "cal_ps"), [0.0] * 15, "16"),
    (("pcpd", "gain_mv_per_ps"), 0.0, "no gain"),
    (("pcpd", "capture_ps"), [40.0, -40.0], "lo <= hi"),
    (("amp", "gain"), True, "amp.gain"),
    (("vdd",), 7.0, "vdd"),
    (("source",), KeyError, "source"),
])
def test_each_garbled_key_is_named(fit, path, value, msg):
    with pytest.raises(FitError, match=msg):
        check(broken(fit, path, value))


def test_nullable_keys_may_be_null(fit):
    f = broken(fit, ("sampler", "noise_mv_rms"), None)
    f = broken(f, ("jitter", "dq_rj_ps"), None)
    f = broken(f, ("pcpd", "offset_sigma_ps"), None)
    g = check(f)
    assert g["sampler"]["noise_mv_rms"] is None and g["jitter"]["dq_rj_ps"] is None
    # the strobe path's change with the supply may be null (a fit made without its deck)
    assert check(broken(fit, ("timing", "dqs_ps_per_mv"), None))["timing"]["dqs_ps_per_mv"] is None


def test_missing_and_unreadable_files(tmp_path):
    with pytest.raises(FitError, match="not found"):
        load(str(tmp_path / "none.json"))
    p = tmp_path / "bad.json"
    p.write_text('{"corner": "tt", ')
    with pytest.raises(FitError, match="JSON"):
        load(str(p))
    p.write_text("[1, 2]")
    with pytest.raises(FitError, match="object"):
        load(str(p))


# The bench's limit is CPU seconds (the kernel stops it at BENCH_CPU_S), not wall seconds: beside
# a sign-off run (.ci/run starts the tests at nice 10, and the model bench lowers its own priority
# by 5 more) a run of about a minute of CPU waited past 300 s of wall time for a core. The wall
# guard only catches a run that hangs without using the CPU.
BENCH_CPU_S = 300
BENCH_WALL_GUARD_S = 20 * BENCH_CPU_S


def _cpu_limit():
    import resource
    resource.setrlimit(resource.RLIMIT_CPU, (BENCH_CPU_S, BENCH_CPU_S + 5))


def bench(*args):
    env = dict(os.environ)
    for k in list(env):
        if k.startswith("SIGNOFF_"):
            del env[k]
    return subprocess.run([sys.executable, "-m", "catrak.model_bench", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=BENCH_WALL_GUARD_S,
                          preexec_fn=_cpu_limit)


def test_bench_fails_on_a_garbled_fit(tmp_path, fit):
    p = tmp_path / "fit.json"
    p.write_text(json.dumps(broken(fit, ("pcpd", "null_ps"))))
    r = bench("--fit", str(p))
    assert r.returncode != 0
    assert "pcpd.null_ps" in r.stderr
    r = bench("--fit", str(tmp_path / "missing.json"))
    assert r.returncode != 0 and "not found" in r.stderr


def test_bench_prints_every_figure_on_a_good_fit():
    r = bench("--fit", FIT)
    assert r.returncode == 0, r.stderr
    got = {}
    for ln in r.stdout.splitlines():
        if " = " in ln and not ln.startswith("#"):
            k, v = ln.split(" = ")
            got[k] = float(v)
    for k in ("eye_height_mv", "eye_width_ui", "timing_margin_ui", "track_error_ui",
              "track_off_error_ui", "ramp_pct_per_us", "ber_log10_at_centre", "vbud_margin_mv",
              "tbud_margin_ps", "model_dqs_tie_pp_ps", "dqs_tie_xt_pp_ps", "model_lock_error_ps",
              "placement_ps", "tbud_lock_error_ps", "tbud_dj_tie_xt_ps"):
        assert k in got, k
    assert got["ramp_pct_per_us"] == 5.0
    assert got["track_error_ui"] < got["track_off_error_ui"]
    assert got["model_dqs_tie_pp_ps"] == pytest.approx(
        got["dqs_tie_quiet_pp_ps"] + got["dqs_tie_xt_pp_ps"], abs=1e-4)
    assert got["model_lock_error_ps"] == pytest.approx(abs(got["model_lock_point_ps"]), abs=1e-4)
    assert "lane_terms_timing_margin_ui" not in got


def test_bench_with_the_lanes_terms():
    from catrak.model_bench import evaluate
    from model.fit import load
    f = load(FIT)
    out, _ = evaluate(f)
    # the lane's terms equal to the model's give the model's margin; a larger lane TIE a smaller one
    same, _ = evaluate(f, lane=(out["model_dqs_tie_pp_ps"], out["model_lock_error_ps"]))
    assert same["lane_terms_timing_margin_ui"] == pytest.approx(out["timing_margin_ui"], abs=1e-9)
    more, _ = evaluate(f, lane=(out["model_dqs_tie_pp_ps"] + 8.0, out["model_lock_error_ps"]))
    assert more["lane_terms_timing_margin_ui"] < out["timing_margin_ui"] - 0.05
    assert more["timing_margin_ui"] == out["timing_margin_ui"]
    r = bench("--fit", FIT, "--lane-tie-pp-ps", "9.0")       # one of the two: refused
    assert r.returncode != 0


def test_bench_fails_on_a_fit_without_the_strobe_crosstalk(tmp_path):
    with open(FIT) as f:
        g = json.load(f)
    del g["strobe_xt"]
    del g["pulse"]["xtalk_pad_mv"]
    p = tmp_path / "fit.json"
    p.write_text(json.dumps(g))
    r = bench("--fit", str(p))
    assert r.returncode != 0 and "strobe_xt" in r.stderr


def test_codes_file_is_checked(tmp_path):
    from catrak.model_bench import load_codes
    p = tmp_path / "codes.json"
    p.write_text(json.dumps({"dline": 70, "cal": [8] * 16}))
    assert load_codes(str(p)) == (70, [8] * 16)
    for bad in ({"dline": 128, "cal": [8] * 16}, {"dline": 70, "cal": [8] * 15},
                {"dline": 70, "cal": [16] + [8] * 15}):
        p.write_text(json.dumps(bad))
        with pytest.raises(ValueError):
            load_codes(str(p))
    p.write_text(json.dumps({"cal": [8] * 16}))
    with pytest.raises(KeyError):
        load_codes(str(p))
