"""PRBS7 (x^7 + x^6 + 1), the pattern the lane sends.

The sequence obeys b[n] = b[n-7] XOR b[n-6]; its first seven bits are the seed, MSB first.
This equals the shift register that the logic uses: state s[6:0], output s[6], next state
{s[5:0], s[6] ^ s[5]}. Period 127; 64 ones and 63 zeros in a period.
"""
import numpy as np

PERIOD = 127


def prbs7(n, seed=0x7F):
    """Return n bits (numpy uint8 array) of PRBS7 starting from the 7-bit seed (1..127)."""
    if not 1 <= int(seed) <= 127:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed}")
    if n < 0:
        raise ValueError("n must be >= 0")
    b = np.zeros(max(n, 7), dtype=np.uint8)
    b[:7] = [(int(seed) >> (6 - k)) & 1 for k in range(7)]
    for i in range(7, n):
        b[i] = b[i - 7] ^ b[i - 6]
    return b[:n]


def words(bits, width=8):
    """Split a serial bit stream into parallel lanes: lane i carries bits[i::width] (bit 0 first)."""
    bits = np.asarray(bits)
    m = len(bits) // width
    return bits[: m * width].reshape(m, width).T.copy()
