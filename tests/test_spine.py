"""catrak.spine: the distribution's design bench (deck, alternatives) and its measurements, on
synthetic waveforms with known answers."""
import os
import re

import numpy as np
import pytest

from catrak import spice
from catrak import spine

VDD = 0.7
T6 = spine.T6
DT = 0.25e-12


def ramp_clock(t, t_rise0, edge=10e-12):
    """A 6 GHz clock, 50 % duty, rising mid-swing at t_rise0 + n T6, linear edges of `edge`."""
    ph = np.mod(t - t_rise0 + edge / 2, T6)
    hi = T6 / 2
    v = np.where(ph < edge, ph / edge,
                 np.where(ph < hi, 1.0, np.where(ph < hi + edge, 1 - (ph - hi) / edge, 0.0)))
    return VDD * v


def waves(arrival_ps, tap_ps=None, q_arrival_ps=None, i_sp=-1e-3, cin_i=3.6e-15, cin_q=3.6e-15):
    """dqs_i rising at 100 ps + n T6, dqs_q 41.67 ps later; cki<k> arrival_ps[k] after dqs_i,
    ckq<k> q_arrival_ps[k] after dqs_q, tap k tap_ps[k] after dqs_i; a constant supply current
    i_sp (ngspice's sign: negative into the block); on each input a current pulse carrying
    cin x vdd within the 80 ps window around each rising edge."""
    t = np.arange(0, 1.2e-9, DT)
    t0, tq = 100e-12, 141.667e-12
    w = {"time": t, "v(dqs_i)": ramp_clock(t, t0), "v(dqs_q)": ramp_clock(t, tq),
         "i(Vsp)": np.full_like(t, i_sp)}
    tap_ps = tap_ps if tap_ps is not None else [a - 20 for a in arrival_ps]
    q_arrival_ps = q_arrival_ps if q_arrival_ps is not None else arrival_ps
    for k in range(16):
        w[f"v(ck{k})"] = ramp_clock(t, t0 + arrival_ps[k] * 1e-12)
        w[f"v(ti{k})"] = ramp_clock(t, t0 + tap_ps[k] * 1e-12)
        w[f"v(ckq{k})"] = ramp_clock(t, tq + q_arrival_ps[k] * 1e-12)
    for ph, te, c in (("i", t0, cin_i), ("q", tq, cin_q)):
        i = np.zeros_like(t)
        ph_t = np.mod(t - te + 10e-12, T6)       # a 20 ps pulse from 10 ps before each edge
        i[ph_t < 20e-12] = c * VDD / 20e-12
        w[f"i(Vm{ph})"] = i
    return w


ARR = [50 + 0.1 * k for k in range(16)]


def test_known_arrivals_spread_latest_delay_energy_and_input():
    arr = list(ARR)
    arr[3] = 53.0          # the latest
    arr[9] = 48.5          # the earliest
    r = spine.measure(waves(arr, i_sp=-0.844e-3, cin_i=3.6e-15, cin_q=2.0e-15), VDD, VDD)
    assert r["spread_rise_ps"] == pytest.approx(4.5, abs=0.02)
    assert r["spread_fall_ps"] == pytest.approx(4.5, abs=0.02)
    assert r["latest_bit"] == 3 and r["earliest_bit"] == 9
    assert r["cki_rise_ps3"] == pytest.approx(53.0, abs=0.02)
    assert r["cki_mean_ps"] == pytest.approx(np.mean(arr), abs=0.02)
    assert r["tap_max_ps"] == pytest.approx(33.0, abs=0.02)
    assert r["tap_min_ps"] == pytest.approx(28.5, abs=0.02)
    # 0.844 mA for one period at 0.7 V: 98.5 fJ
    assert r["i_sp_ua"] == pytest.approx(844, rel=1e-3)
    assert r["e_cycle_fj"] == pytest.approx(0.844e-3 * T6 * VDD * 1e15, rel=1e-3)
    assert r["cin_i_ff"] == pytest.approx(3.6, rel=0.02)
    assert r["cin_q_ff"] == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("late", [0, 15])
def test_latest_bit_in_either_order(late):
    arr = [50.0] * 16
    arr[late] = 51.0
    arr[15 - late] = 50.5
    r = spine.measure(waves(arr), VDD, VDD)
    assert r["latest_bit"] == late
    assert r["spread_rise_ps"] == pytest.approx(1.0, abs=0.02)


def test_q_spread_is_read_from_ckq_after_dqs_q():
    q = [30.0] * 16
    q[7] = 32.0
    r = spine.measure(waves(ARR, q_arrival_ps=q), VDD, VDD)
    assert r["spread_q_ps"] == pytest.approx(2.0, abs=0.02)
    assert r["spread_rise_ps"] == pytest.approx(1.5, abs=0.02)


def test_missing_or_garbled_input_fails():
    w = waves(ARR)
    del w["v(ck5)"]
    with pytest.raises(spine.SpineError):
        spine.measure(w, VDD, VDD)
    w = waves(ARR)
    w["v(ti2)"] = w["v(ti2)"][:-5]
    with pytest.raises(spine.SpineError):
        spine.measure(w, VDD, VDD)
    w = waves(ARR)
    w["i(Vsp)"][10] = np.nan
    with pytest.raises(spine.SpineError):
        spine.measure(w, VDD, VDD)


def test_a_clock_that_stands_still_fails():
    w = waves(ARR)
    w["v(ck11)"] = np.zeros_like(w["time"])
    with pytest.raises(spine.SpineError, match="ck11"):
        spine.measure(w, VDD, VDD)


def test_a_run_too_short_for_two_periods_fails():
    w = waves(ARR)
    m = w["time"] < 0.85e-9
    w = {k: v[m] for k, v in w.items()}
    with pytest.raises(spine.SpineError):
        spine.measure(w, VDD, VDD)


def test_deck_writes_every_vector_and_loads_every_tap():
    d = spine.deck_text(-20)
    wr = [ln for ln in d.splitlines() if ln.startswith("wrdata")]
    assert len(wr) == 1 and wr[0].split()[2:] == spine.vectors()
    assert "Vsp vdd_sp 0 {vdd+-0.02}" in d
    for k in range(16):
        assert f"Xd{k} ti{k} tq{k} ck{k} ckb{k} ckq{k} vdd 0 dqs_dist" in d
    assert "Xsp dqs_i dqs_q ti0 " in d and d.count("BUFx4_ASAP7_75t_R") == 2


def _subckt_ports(text):
    m = re.search(r"^\.subckt rx_dqs_spine((?:.*\n\+)*.*)$", text, flags=re.M)
    return m.group(1).replace("\n+", " ").split()


def test_cell_and_alternatives_have_the_fixed_ports_and_the_same_wire():
    cell = open(os.path.join(spice.ROOT, "cells", "rx_dqs_spine.sp")).read()
    want = (["dqs_i", "dqs_q"] + [f"ti{k}" for k in range(16)] + [f"tq{k}" for k in range(16)]
            + ["VDD", "VSS"])
    assert _subckt_ports(cell) == want

    def wire_um(text):
        body = text[text.index(".subckt"):]
        return sum(float(x) for x in re.findall(r"^R\w+ \w+ \w+ \{11\.9\*([\d.]+)\*rscale\}", body,
                                                 flags=re.M))
    # the cell: 2 phases x 2 halves x (40 + 2 x 20 trunk and branches + 70 spine) = 600 um
    assert wire_um(cell) == pytest.approx(600)
    for topo, um in (("a", 2 * 2 * 75), ("b", 2 * 2 * (40 + 70))):
        alt = spine.alternative_cell(topo)
        assert _subckt_ports(alt) == want
        assert wire_um(alt) == pytest.approx(um)
        assert alt.count("Cst_t") == 32
    assert cell.count("Cw_t") == 32
    with pytest.raises(spine.SpineError):
        spine.alternative_cell("c")


def test_the_lanes_strobe_receiver_hangs_its_bit_on_tap_3_and_loads_the_other_fifteen():
    text = open(os.path.join(spice.ROOT, "bench", "rx_dqs_path.sp")).read()
    body = text[text.index(".subckt rx_dqs_path"):text.index(".ends rx_dqs_path")]
    head = body.split("\n")[:2]
    assert head[1].split()[1:] == ["vdd_amp", "vdd_dqsb", "vdd_dl", "vdd_dist", "vdd_dum", "vdd_sp",
                                   "VSS"]
    assert re.search(r"^Xsp\s+dqs_i dqs_q ti0 .* tq15\n\+ vdd_sp VSS rx_dqs_spine$", body, flags=re.M)
    assert re.search(r"^Xdsk\s+ti3 tq3 ki3 kq3 dk0 dk1 dk2 dk3 dk4 dk5 vdd_dist VSS rx_dskw$", body,
                     flags=re.M)
    assert re.search(r"^Xdist ki3 kq3 cki ckib ckq vdd_dist VSS dqs_dist$", body, flags=re.M)
    for k in range(16):
        for ph in "iq":
            n = len(re.findall(rf"^Ct{k}{ph} t{ph}{k} VSS \{{ctap\*cscale\}}$", body, flags=re.M))
            assert n == (0 if k == 3 else 1), (k, ph)
    assert re.search(r"^\.param ctap = 0\.42f$", text, flags=re.M)
    assert "C15i" not in body and "c15bits" not in text


def test_every_includer_passes_the_distributions_supply_and_the_lane_counts_a_sixteenth():
    from catrak import lane
    for deck in ("lane.sp", "char_strobe.sp"):
        text = open(os.path.join(spice.ROOT, "bench", deck)).read()
        assert re.search(r"^Vsp\s+vdd_sp\s+0 \{vdd\}$", text, flags=re.M), deck
        assert "+ vdd_amps vdd_dqsb vdd_dl vdd_dist vdd_dum vdd_sp 0 rx_dqs_path" in text, deck
    w = {src: wt for src, wt, _ in lane.ENERGY}
    assert w["vsp"] == pytest.approx(1 / 16) and w["vdist"] == 1
    assert lane.SOURCE_BLOCK["vsp"] == "rx_dqs_spine"
