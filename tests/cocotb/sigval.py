"""A signal's value as an integer for the cocotb benches: X or Z fails the bench."""


def value(sig):
    v = sig.value
    if not v.is_resolvable:
        raise AssertionError(f"{sig._name} is {v} (X or Z)")
    return int(v)
