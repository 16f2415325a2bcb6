import numpy as np
import pytest
from catrak.energy import block_energy, energy_per_bit, EnergyError


def test_known_current():
    t = np.linspace(0, 10e-9, 10001)
    i = np.full_like(t, 1e-3)          # 1 mA from 0.7 V for 10 ns = 7 pJ
    e = block_energy(t, 0.7, i, (0, 10e-9))
    assert e == pytest.approx(7e-12, rel=1e-6)
    # 120 bits at 12 Gb/s in 10 ns -> 7 pJ / 120 = 0.0583 pJ/b
    assert energy_per_bit([(e, 1.0)], 120) == pytest.approx(7 / 120, rel=1e-6)


def test_strobe_weight_and_window():
    t = np.linspace(0, 10e-9, 10001)
    i = np.where(t < 5e-9, 2e-3, 0.0)
    e = block_energy(t, 0.7, i, (0, 4e-9))
    assert e == pytest.approx(0.7 * 2e-3 * 4e-9, rel=1e-3)
    assert energy_per_bit([(e, 1 / 16)], 48) == pytest.approx(e / 16 / 48 * 1e12)


def test_missing_trace_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(EnergyError):
        block_energy(t, 0.7, np.full(5, 1e-3), (0, 1e-9))
    with pytest.raises(EnergyError):
        block_energy(t, 0.7, np.full(11, np.nan), (0, 1e-9))
    with pytest.raises(EnergyError):
        energy_per_bit([(1e-12, 1.0)], 0)
