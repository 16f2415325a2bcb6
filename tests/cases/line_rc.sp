* Test input for catrak.channel: a one-section "line" with a known transfer function.
* Victim: 20 ohm (times rscale) and 1 pH in series, 0.5 pF (times cscale) to ground at its output.
* Neighbours: 20 ohm in series, no coupling. Written for tests/test_channel.py.
.subckt ch_line3mm_sec a1 v1 b1 a2 v2 b2
Rv_dc v1 vm {20*rscale}
Lv_ext vm v2 1p
Cv v2 0 {0.5p*cscale}
Ra a1 a2 20
Rb b1 b2 20
.ends ch_line3mm_sec
.subckt ch_line3mm a_in v_in b_in a_out v_out b_out
X1 a_in v_in b_in a_out v_out b_out ch_line3mm_sec
.ends ch_line3mm
