"""The model's stated assumptions: every figure that is not a fit key, with its reason.

A figure is taken from the fit when the fit has it; a key the schema lets be null falls back to
the assumption here, and the budget names which one it used ("fit: KEY" or "assumed: REASON").
"""

# the sixteen bits' DQ skew against the lane's bit (ps, bit 0 first; a positive figure arrives late):
# an allocation spread over +-1.5 ps, both signs, the ends used, no two alike (model.slice reads it
# through the fit's dq_skew_ps, catrak.characterise writes it there)
DQ_SKEW_PS = (0.0, 1.2, -0.7, 0.4, -1.5, 0.9, -0.2, 1.5, -1.1, 0.6, -0.4, 1.0, -1.3, 0.2, -0.9, 1.4)
DQ_SKEW_MAX_PS = 1.5

# name: (value, unit, reason)
ASSUMED = {
    "skew_sigma_ps": (2.0, "ps", "DQ-to-DQS skew between the sixteen bits (one sigma): interposer "
                      "routes matched to about 0.3 mm at 6.6 ps/mm, plus driver and receiver "
                      "placement; not simulated (one bit is transistors); used only for a fit "
                      "without the per-bit section (the Slice's drawn skew), while the design "
                      "allocates +-1.5 ps (DQ_SKEW_PS) and the read deskew's step takes up a spread "
                      "of about 11.7 / 16.9 / 8.9 ps earliest to latest at tt / ss / ff "
                      "(rtl/train_seq.sv, DESKEW): this sigma's 3 sigma either way (12 ps) is not "
                      "taken up at ff"),
    "sampler_noise_mv": (1.0, "mV rms", "StrongARM input-referred noise: ngspice's devices are "
                         "silent in transient, so no run measures it"),
    "sampler_offset_sigma_mv": (10.4, "mV", "raw sampler offset sigma estimated in rx_sa's header "
                                "from sigvt1 and the fins (used only when the fit has none)"),
    "pcpd_offset_mv": (21.0, "mV", "detector sampler's differential offset sigma estimated in "
                       "rx_pcpd's header (4-fin inputs, sigvt1 30 mV), divided by the fit's gain "
                       "(used only when the fit has no offset_sigma_ps)"),
    "aperture_ps": (0.0, "ps", "sampler aperture not measured: the eye is read at an instant"),
    "dq_rj_ps": (0.3, "ps rms", "random jitter of the TX clock and path: ngspice's devices are "
                 "silent, so none is simulated (used only when the fit has none)"),
    "dqs_tie_pp_ps": (0.0, "ps", "strobe time-interval error (used only when the fit has none)"),
    "duty_err_ps": (0.0, "ps", "ckib rise minus (cki rise + 1 UI) (used only when the fit has none)"),
    "kickback_mv": (0.0, "mV", "sampler kickback left at the sampling edge (used only when the fit "
                    "has none)"),
    "pd_noise_mv": (None, "mV rms", "the detector's sampler noise is taken equal to the data "
                    "sampler's (same StrongARM type)"),
    "loop_latency_cycles": (12, "cycles", "750 MHz cycles from a detector decision to the delay "
                            "line's new code, at worst: 2 for the delay line, the demux and the "
                            "word register, 4 for the word FIFO into the logic's clock, 6 in the "
                            "logic (the input register, the votes' adder tree with a register "
                            "every two levels: 3, the accumulator's step and the code register). "
                            "The FIFO reads a word 2.0 to 2.96 read cycles after its write from a "
                            "read point just re-centred (2 or 3 whole cycles more than without "
                            "it); a forward drift of the strobe of more than 333 ps after the "
                            "re-centre (the design's own drift is 551 ps at ss) makes it 4 at "
                            "some phases, and no more while no word is lost (a word read 4 "
                            "cycles or more after its write has been written over) "
                            "(rtl/catrak_logic.sv)"),
    "thr": (256, "votes", "tracking threshold THR of the model's ramp run when none is given "
            "(--thr): the logic's reset value of its TRACK_THR register (rtl/catrak_regs.sv "
            "THR_RESET; 16 detectors give about 64 qualified votes a cycle)"),
    "rx_supply": (0.0, "mV", "the receive die's supply is ideal in the lane and in the model"),
    "dq_skew_ps": (DQ_SKEW_PS, "ps", "each bit's DQ skew of bump, line and pad against the lane's "
                   "bit (the channel that is simulated: 0; entry 0 is the lane's, and dq_skew_ps(lane) "
                   "swaps it onto the lane's tap), an allocation of the design's "
                   "stated bit-to-bit skew within +-1.5 ps, a fixed set (not a measurement); a "
                   "positive figure is a DQ that arrives late. catrak.characterise copies it into "
                   "fit.json (dq_skew_ps), where the Slice reads it"),
}


def value(name):
    return ASSUMED[name][0]


def reason(name):
    v, unit, why = ASSUMED[name]
    return f"assumed {v} {unit}: {why}" if v is not None else f"assumed: {why}"


def pick(fit_value, fit_key, name):
    """(value, source): the fit's figure when present, else the named assumption."""
    if fit_value is not None:
        return float(fit_value), f"fit: {fit_key}"
    return value(name), reason(name)


def dq_skew_ps(lane=0):
    """The sixteen bits' stated DQ skew by tap (ps, a list; see DQ_SKEW_PS), with the lane's bit on
    tap `lane`: DQ_SKEW_PS's entries 0 and `lane` swapped, so that the lane's bit has 0."""
    v = [float(x) for x in ASSUMED["dq_skew_ps"][0]]
    if len(v) != 16 or max(abs(x) for x in v) > DQ_SKEW_MAX_PS or v[0] != 0.0:
        raise ValueError("model.assumed: dq_skew_ps must be 16 figures within +-1.5 ps, bit 0 at 0")
    if not 0 <= int(lane) < 16:
        raise ValueError(f"model.assumed: no tap {lane}")
    v[0], v[int(lane)] = v[int(lane)], v[0]
    return v
