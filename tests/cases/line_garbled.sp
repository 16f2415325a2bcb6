* Test input for catrak.channel: a line deck whose victim series element has no readable value.
.subckt ch_line3mm_sec a1 v1 b1 a2 v2 b2
Rv_dc v1 vm twenty
Lv_ext vm v2 1p
Ra a1 a2 20
Rb b1 b2 20
.ends ch_line3mm_sec
.subckt ch_line3mm a_in v_in b_in a_out v_out b_out
X1 a_in v_in b_in a_out v_out b_out ch_line3mm_sec
.ends ch_line3mm
