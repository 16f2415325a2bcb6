"""Energy per bit from the blocks' own supply sources.

E_block = integral of V(t) * I(t) dt over the window, I the current the block draws from its
source (positive into the block). Energy per bit = sum(weight * E_block) / bits, where the
window holds `bits` bit times; the strobe path's blocks carry weight 1/16 (sixteen DQ bits
share one strobe).
"""
import numpy as np


class EnergyError(RuntimeError):
    pass


def block_energy(t, vdd, i_draw, window):
    """Energy in J drawn by one block between window[0] and window[1]."""
    t = np.asarray(t, float)
    vdd = np.broadcast_to(np.asarray(vdd, float), t.shape)
    i = np.asarray(i_draw, float)
    if t.size < 2 or i.shape != t.shape or not np.all(np.isfinite(i)) or not np.all(np.isfinite(vdd)):
        raise EnergyError("supply trace missing or garbled")
    m = (t >= window[0]) & (t <= window[1])
    if m.sum() < 2:
        raise EnergyError("window holds no samples")
    return float(np.trapezoid(vdd[m] * i[m], t[m]))


def energy_per_bit(parts, bits):
    """parts: iterable of (energy_J, weight). Returns pJ per bit."""
    if bits <= 0:
        raise EnergyError("no bits in the window")
    total = sum(e * w for e, w in parts)
    return total / bits * 1e12
