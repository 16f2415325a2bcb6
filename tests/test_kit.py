"""catrak.kit: kit cells from the schematic (.cdl) and the SPICE (.sp) netlists."""
import os

import pytest

from catrak import kit

CASES = os.path.join(os.path.dirname(__file__), "cases")
CDL = os.path.join(CASES, "kit_mini.cdl")
SP = os.path.join(CASES, "kit_mini.sp")


def _subckts(text):
    return [ln for ln in text.splitlines() if ln.lower().startswith(".subckt")]


def test_cdl_cells_keep_their_names_and_lose_w():
    t = kit.extract(["BUFx2_ASAP7_75t_R"], path=CDL)
    assert _subckts(t) == [".SUBCKT BUFx2_ASAP7_75t_R A VDD VSS Y"]
    dev = [ln for ln in t.splitlines() if ln.startswith("NM")]
    assert len(dev) == 4 and not any("w=" in ln.lower() for ln in dev)


def test_sp_cell_in_cdl_pin_order_with_its_parasitics():
    t = kit.extract(["BUFx2_ASAP7_75t_R"], path=CDL, sp_cells=["BUFx4_ASAP7_75t_R"], sp_path=SP)
    heads = _subckts(t)
    # the extracted cell under its own name, its pins in the .cdl's order, not the .sp's
    assert ".subckt BUFx4_ASAP7_75t_R_sp A VDD VSS Y" in heads
    assert not any(h.split()[1] == "BUFx4_ASAP7_75t_R" for h in heads)
    assert sum(h.split()[1].startswith("PM_BUFx4_ASAP7_75t_R%") for h in heads) == 2
    # the parasitic subcircuits come before the cell that calls them
    names = [h.split()[1] for h in heads]
    assert names.index("BUFx4_ASAP7_75t_R_sp") > names.index("PM_BUFx4_ASAP7_75t_R%Y")
    body = t.split(".subckt BUFx4_ASAP7_75t_R_sp")[1]
    dev = [ln for ln in body.splitlines() if ln.startswith("NM")]
    assert [d.split()[0] for d in dev] == ["NM0", "NM1", "NM5", "NM6"]
    assert "nfin=12" in dev[1] and not any(" W=" in d or "$" in d for d in dev)
    # no layout parameter survives, and no continuation line is left empty
    assert "$" not in t
    assert not any(ln.strip() == "+" for ln in t.splitlines())
    assert "r1 22 10 6.2" in t


def test_sp_cell_missing_fails():
    with pytest.raises(kit.KitError, match="not in the kit netlist"):
        kit.extract([], path=CDL, sp_cells=["BUFx8_ASAP7_75t_R"], sp_path=SP)


def test_sp_cell_pins_unlike_cdl_fail():
    # INVx1 has a fifth pin B in the made-up .sp
    with pytest.raises(kit.KitError, match="pins"):
        kit.extract([], path=CDL, sp_cells=["INVx1_ASAP7_75t_R"], sp_path=SP)


def test_unknown_kind_and_missing_root(monkeypatch):
    with pytest.raises(kit.KitError, match="kind"):
        kit.kit_netlist_path("nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_netlist_path("sp")


def test_lane_and_characterisation_take_the_tx_clock_from_the_sp():
    from catrak import characterise, lane
    assert lane.KIT_SP_CELLS == ["BUFx4_ASAP7_75t_R"]
    assert characterise.KIT_SP_CELLS == ["BUFx4_ASAP7_75t_R"]
    root = os.path.join(os.path.dirname(__file__), "..", "bench")
    for deck in ("lane.sp", "char_tx.sp", "char_strobe.sp", "char_ser.sp"):
        with open(os.path.join(root, deck)) as f:
            xclkb = [ln for ln in f if ln.startswith("Xclkb")]
        assert len(xclkb) == 1 and xclkb[0].split()[-1] == "BUFx4_ASAP7_75t_R_sp", deck


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit (PDK_ROOT)")
def test_real_kit_bufx4_sp():
    t = kit.extract([], sp_cells=["BUFx4_ASAP7_75t_R"])
    assert ".subckt BUFx4_ASAP7_75t_R_sp A VDD VSS Y" in _subckts(t)
    dev = [ln for ln in t.splitlines() if ln.startswith("NM")]
    assert len(dev) == 10
    assert sum(int(d.split("nfin=")[1].split()[0]) for d in dev if "nmos" in d) == 14
