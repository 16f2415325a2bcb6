"""The strobe's crosstalk jitter: the strobe line between its two grounded shields.

The strobe's line (triple 2 of the lane, bench/lane.sp) has two grounded shields as its coupled
neighbours: quiet lines held at the TX ground at their TX ends and ended by rx_term at their RX
ends, so in the three-line channel model (bench/ch_line3mm.sp) no line that carries bits couples
to the strobe. The characterisation's crosstalk deck for the strobe is then its quiet strobe deck
itself (catrak.characterise, part xstrobe: fit.strobe_xt, neighbours "shields",
driven_neighbours 0, the shields' peak to peak at their RX pads shield_pp_mv, the same every
period). That deck's TIE at the samplers' clocks is fit.jitter.dqs_tie_pp_ps, which the timing
budget and the BER estimate take as dj_strobe_tie_ps (model.ber); the crosstalk term here is the
TIE that coupled lines carrying bits add to it in that deck: with none, 0 ps, and the term's
source says why. The DQ lines beyond the shields (the strobe's second neighbours) are not in the
three-line model (bench/ch_line3mm.sp, its header: Strobe shields, for their estimate).
"""
from .fit import FitError, ensure


def xtalk_tie(fit):
    """The strobe's crosstalk TIE at the samplers' clocks from fit.strobe_xt. Returns dict(pp_ps,
    driven_neighbours, shield_pp_mv, slope_mv_per_ps (the smaller of the pad's two slopes in the
    deck), source). FitError where the fit has no strobe_xt, or where its neighbours are not the
    quiet shields (model.fit.check holds the section's form)."""
    f = ensure(fit)
    sx = f.get("strobe_xt")
    if sx is None:
        raise FitError("fit: the strobe's crosstalk figures (strobe_xt) are missing: "
                       "characterise with the part xstrobe")
    if sx["neighbours"] != "shields" or sx["driven_neighbours"] != 0:
        raise FitError("fit: strobe_xt: the strobe's neighbours must be its quiet shields "
                       "(driven_neighbours 0)")
    return {"pp_ps": 0.0, "driven_neighbours": sx["driven_neighbours"],
            "shield_pp_mv": sx["shield_pp_mv"],
            "slope_mv_per_ps": min(sx["pad_slope_rise_mv_per_ps"],
                                   sx["pad_slope_fall_mv_per_ps"]),
            "source": "model.strobe: fit strobe_xt: the strobe between its quiet shields, no "
                      "coupled line carrying bits in its deck (driven_neighbours 0), so its "
                      "crosstalk TIE is in the deck's own (jitter.dqs_tie_pp_ps); the DQ lines "
                      "beyond the shields are not in the three-line channel model"}
