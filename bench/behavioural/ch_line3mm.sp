* Behavioural stand-in for ch_line3mm (bench only): a plain coupled RC ladder, 10 sections of
* 6 ohm and 50 fF to ground per line, 10 fF between neighbours.
.subckt ch_line3mm a_in v_in b_in a_out v_out b_out
Ra0 a_in a1 6
Ca0 a1 0 50f
Ra1 a1 a2 6
Ca1 a2 0 50f
Ra2 a2 a3 6
Ca2 a3 0 50f
Ra3 a3 a4 6
Ca3 a4 0 50f
Ra4 a4 a5 6
Ca4 a5 0 50f
Ra5 a5 a6 6
Ca5 a6 0 50f
Ra6 a6 a7 6
Ca6 a7 0 50f
Ra7 a7 a8 6
Ca7 a8 0 50f
Ra8 a8 a9 6
Ca8 a9 0 50f
Ra9 a9 a_out 6
Ca9 a_out 0 50f
Rv0 v_in v1 6
Cv0 v1 0 50f
Rv1 v1 v2 6
Cv1 v2 0 50f
Rv2 v2 v3 6
Cv2 v3 0 50f
Rv3 v3 v4 6
Cv3 v4 0 50f
Rv4 v4 v5 6
Cv4 v5 0 50f
Rv5 v5 v6 6
Cv5 v6 0 50f
Rv6 v6 v7 6
Cv6 v7 0 50f
Rv7 v7 v8 6
Cv7 v8 0 50f
Rv8 v8 v9 6
Cv8 v9 0 50f
Rv9 v9 v_out 6
Cv9 v_out 0 50f
Rb0 b_in b1 6
Cb0 b1 0 50f
Rb1 b1 b2 6
Cb1 b2 0 50f
Rb2 b2 b3 6
Cb2 b3 0 50f
Rb3 b3 b4 6
Cb3 b4 0 50f
Rb4 b4 b5 6
Cb4 b5 0 50f
Rb5 b5 b6 6
Cb5 b6 0 50f
Rb6 b6 b7 6
Cb6 b7 0 50f
Rb7 b7 b8 6
Cb7 b8 0 50f
Rb8 b8 b9 6
Cb8 b9 0 50f
Rb9 b9 b_out 6
Cb9 b_out 0 50f
Cav0 a1 v1 10f
Cbv0 b1 v1 10f
Cav1 a2 v2 10f
Cbv1 b2 v2 10f
Cav2 a3 v3 10f
Cbv2 b3 v3 10f
Cav3 a4 v4 10f
Cbv3 b4 v4 10f
Cav4 a5 v5 10f
Cbv4 b5 v5 10f
Cav5 a6 v6 10f
Cbv5 b6 v6 10f
Cav6 a7 v7 10f
Cbv6 b7 v7 10f
Cav7 a8 v8 10f
Cbv7 b8 v8 10f
Cav8 a9 v9 10f
Cbv8 b9 v9 10f
Cav9 a_out v_out 10f
Cbv9 b_out v_out 10f
.ends ch_line3mm
