"""The tracking loop: the accumulator (the Python twin of the logic's rtl/track_acc.sv) and the
supply-ramp run of the sixteen detectors on one delay line.

Accumulator, each 750 MHz cycle with votes:  a = acc + vote_sum;
    a >= +THR: code + 1, acc = 0;   a <= -THR: code - 1, acc = 0;   else acc = a
code clamps at 0 and 127; a THR of 0 acts as 1; tracking off (en low) clears acc and holds the
code. vote_sum is the sum of the +1/-1 votes of every qualified decision (even bit != odd bit) of
the sixteen detectors in the cycle, up to 8 a detector.

Ramp run: the plant is a model.slice.Slice (or any object with phase_ps(bit, code, t_us),
pd_p_plus(bit, code, cal, t_us), supply(t_us), set_ramp(...), n_bits and ui). Each cycle every
detector makes 8 decisions; each qualifies with PRBS7's transition density 64/127 and votes +1
with pd_p_plus at the code the delay line holds then. A new code reaches the delay line
`latency` cycles after the cycle whose votes made it, and from that cycle on the plant takes that
code's settled delay: the transistor delay line moves the strobe edges that are in it at a
one-code step by about that step, by at most 3.80 / 2.23 / 1.33 ps at ss / tt / ff over every
phase of the strobe at 63 <-> 64 (up to 1.0 ps more than the step at ss, and at one phase a single
edge 2.9 ps against the step's sign; the dline_live bench and cells/rx_dline.sp), which the model
leaves out. The error of a bit is
|phase_ps(bit, code on the line, t)| (its sampling point minus its own eye centre); the run's
figure is its largest value over the ramp and the settling time after it, over the bits.
"""
import numpy as np

CYCLE_US = 1.0 / 750.0          # one 750 MHz cycle, us
DECISIONS = 8                   # detector decisions a cycle (6 GHz strobe / 750 MHz)
QUALIFY_P = 64.0 / 127.0        # PRBS7: share of even/odd pairs with an edge between them


class Accumulator:
    """The tracking accumulator, exactly as the logic's: see the module's docstring."""

    def __init__(self, thr, code=64):
        if not 0 <= int(code) <= 127:
            raise ValueError(f"code {code} outside 0..127")
        self.thr = max(1, int(thr))
        self.acc = 0
        self.code = int(code)

    def step(self, vote_sum, en=True):
        """One cycle. Returns the step taken: +1, -1 or 0 (code holds)."""
        if not en:
            self.acc = 0
            return 0
        a = self.acc + int(vote_sum)
        if a >= self.thr:
            self.acc = 0
            self.code = min(self.code + 1, 127)
            return 1
        if a <= -self.thr:
            self.acc = 0
            self.code = max(self.code - 1, 0)
            return -1
        self.acc = a
        return 0


def run(plant, code, cal, thr, cycles, tracking=True, latency=2, seed=1, votes="binomial",
        t0_us=0.0, bits=None):
    """Run the loop for `cycles` cycles from delay code `code`, detector cal codes `cal` (one per
    bit). votes: "binomial" (decisions drawn from a fixed seed) or "mean" (each cycle's sum is
    the expected sum, rounded: for known-answer checks). Returns dict of arrays: t_us, code (on
    the line), phase_ps [cycle, bit], sum."""
    rng = np.random.default_rng(seed)
    bits = list(range(plant.n_bits)) if bits is None else list(bits)
    acc = Accumulator(thr, code)
    pipe = [int(code)] * (latency + 1)
    t = t0_us + np.arange(cycles) * CYCLE_US
    codes = np.empty(cycles, int)
    phase = np.empty((cycles, len(bits)))
    sums = np.empty(cycles, int)
    for i in range(cycles):
        line = pipe[0]
        codes[i] = line
        for m, b in enumerate(bits):
            phase[i, m] = plant.phase_ps(b, line, t[i])
        s = 0
        if tracking:
            for b in bits:
                p = plant.pd_p_plus(b, line, cal[b], t[i])
                if votes == "mean":
                    s_b = DECISIONS * QUALIFY_P * (2 * p - 1)
                    s += s_b
                else:
                    nq = rng.binomial(DECISIONS, QUALIFY_P)
                    npl = rng.binomial(nq, p)
                    s += 2 * npl - nq
            s = int(round(s))
        sums[i] = s
        acc.step(s, en=tracking)
        pipe = pipe[1:] + [acc.code]
    return {"t_us": t, "code": codes, "phase_ps": phase, "sum": sums}


def train_codes(plant, cal_bits=None):
    """The model's own reference for the trained codes (the logic's training finds its own):
    the delay code whose sampling point is nearest the middle of the sixteen bits' eye centres
    (one strobe for all bits), then for each bit the cal code whose detector 0.5 point lies
    nearest that code's sampling point. Returns (code, cal list)."""
    bits = range(plant.n_bits)
    code = min(range(128), key=lambda c: abs(np.mean([plant.phase_ps(b, c) for b in bits])))
    cal = []
    for b in bits:
        cal.append(min(range(16), key=lambda k: abs(plant.pd_p_plus(b, code, k) - 0.5)))
    return code, cal


def ramp_run(plant, code, cal, thr, pct=-5.0, ramp_us=1.0, lead_us=0.1, tail_us=0.4,
             tracking=True, latency=2, seed=1):
    """The supply ramp: pct % of vdd in ramp_us, starting lead_us into the run, then tail_us
    held. Returns dict(error_ui (largest |phase| over ramp and tail, every bit), error_bit0_ui,
    worst_bit, ramp_pct_per_us, run)."""
    plant.set_ramp(pct, start_us=lead_us, duration_us=ramp_us)
    try:
        n = int(round((lead_us + ramp_us + tail_us) / CYCLE_US))
        r = run(plant, code, cal, thr, n, tracking=tracking, latency=latency, seed=seed)
    finally:
        plant.clear_ramp()
    m = r["t_us"] >= lead_us
    err = np.abs(r["phase_ps"][m]) / plant.ui
    worst = int(np.argmax(err.max(0)))
    return {"error_ui": float(err.max()), "error_bit0_ui": float(err[:, 0].max()),
            "worst_bit": worst, "ramp_pct_per_us": abs(pct) / ramp_us, "run": r}


def slew_limit(delay_ps, code, thr, n_bits=16, span=8):
    """The loop's fastest steady drift, from the accumulator's rule: when every qualified decision
    of the n_bits detectors votes one way, the sum per cycle is n_bits * DECISIONS * QUALIFY_P
    (64.5 for sixteen), and as a step clears the accumulator (the remainder is dropped) the code
    moves one step each ceil(thr / that) cycles and no faster (the latency delays the steps but
    does not space them). A step is the mean delay-line step over
    `span` codes either side of `code` (delay_ps: ps for each of the 128 codes). Returns dict:
    cycles_per_step, step_ps, slew_ps_per_us, and bw_mhz_01ui: the highest frequency of a sine
    skew of 0.1 UI (8.33 ps at 12 Gb/s) peak that the slew follows, slew / (2 pi A) (a bang-bang
    loop has no linear bandwidth; this is its slew-rate corner)."""
    d = np.asarray(delay_ps, float)
    if d.shape != (128,) or not np.all(np.isfinite(d)):
        raise ValueError("delay_ps must be 128 finite numbers")
    if not 0 <= int(code) <= 127:
        raise ValueError(f"code {code} outside 0..127")
    lo, hi = max(0, int(code) - span), min(127, int(code) + span)
    step = abs(d[hi] - d[lo]) / (hi - lo)
    votes = n_bits * DECISIONS * QUALIFY_P
    cycles = int(np.ceil(max(1, int(thr)) / votes))
    slew = step / (cycles * CYCLE_US)
    amp = 0.1 * 1e12 / 12e9
    return {"cycles_per_step": float(cycles), "step_ps": float(step),
            "slew_ps_per_us": float(slew), "bw_mhz_01ui": float(slew / (2 * np.pi * amp))}
