"""Bit alignment and error count: received bits against the bits sent."""
import numpy as np


class AlignmentError(RuntimeError):
    pass


def align_and_count(received, sent, max_latency=None):
    """Find the latency L (in bits) that best explains received[i] = sent[i + L] and count errors.

    Returns dict(errors, bits, latency). Polarity is never searched: an inverted lane counts errors.
    Raises AlignmentError when the inputs are empty, not 0/1, or too short to align.
    """
    r = np.asarray(received)
    s = np.asarray(sent)
    if r.size == 0 or s.size == 0:
        raise AlignmentError("no bits to compare")
    for name, a in (("received", r), ("sent", s)):
        if not np.all((a == 0) | (a == 1)):
            raise AlignmentError(f"{name} bits are not all 0 or 1")
    if s.size < r.size:
        raise AlignmentError(f"sent stream ({s.size}) is shorter than the received one ({r.size})")
    top = s.size - r.size if max_latency is None else min(max_latency, s.size - r.size)
    r = r.astype(np.int8)
    s = s.astype(np.int8)
    best = None
    for lat in range(0, top + 1):
        e = int(np.count_nonzero(r != s[lat:lat + r.size]))
        if best is None or e < best[0]:
            best = (e, lat)
    return {"errors": best[0], "bits": int(r.size), "latency": best[1]}
