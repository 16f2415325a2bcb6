* ch_line3mm -- 3 mm RC-dominant silicon-interposer line: victim v between coupled neighbours a and b
* Ports: a_in v_in b_in a_out v_out b_out.  Reference: node 0 = the two ground planes of the stripline.
* Pre-layout channel model (schematic); all R are {x*rscale}, all C are {x*cscale}; L and K are not scaled.
*
* Topology
*   15 cascaded pi-sections of 0.2 mm (ch_line3mm_sec, nested below).  In each section, for each line:
*   series  R_dc - L_ext - five skin branches (R_k || L_k) in series: at low frequency L_k shorts R_k,
*           well above f_k = R_k/(2 pi L_k) the branch adds R_k, so R(f) climbs from R_dc towards the
*           sqrt(f) skin law, and the internal inductance falls as the current leaves the conductor's core;
*   shunt   half the section's ground capacitance at each end, three series R-C (Debye) branches per
*           node that give G(f) = omega*C*tan d, and half the mutual capacitance to each neighbour;
*   K       between the L_ext of a-v and v-b (adjacent) and a-b (second neighbour).
*   Lumped, because LTRA stalls and TXL/CPL have no valid .ac here; one ladder serves .ac and .tran.
*   Why 15 sections: the ladder's 6 GHz loss is within 0.01 dB of a 60-section ladder (10: +0.012 dB,
*   15: +0.005 dB, 30: +0.001 dB, numpy nodal solution); a section is 1.3 ps of flight and its own L-C
*   resonance lies far above 20 GHz; the distributed RC is resolved (sqrt(omega R C) per section 0.2 at
*   20 GHz).  The dissertation below models its RC line with 30 lumped pi-segments; this line is shorter
*   and needs fewer.
*
* Cross-section (stated, pre-layout): symmetric stripline in a silicon interposer's back end
*   signal copper  w = 1.0 um wide, t = 1.0 um thick, s = 1.0 um apart (pitch 2.0 um), three lines shown
*   ground planes  above and below, each h = 0.48 um from the strip (plane-to-plane b = 2h + t = 1.96 um),
*                  >= 2 um thick; h is the free parameter, chosen to put the locked loss at 2.50 dB
*   dielectric     SiO2, er = 3.9, tan d = 0.002 (deposited oxide at GHz frequencies)
*   copper         rho = 2.0e-8 ohm.m at 25 C (bulk 1.72e-8 plus grain-boundary scattering and the
*                  barrier liner's share of a 1 um line); skin depth at 6 GHz delta = 0.92 um
*
* Per-length values (per mm) and their reasons
*   R_dc  = rho/(w t)                                             = 20.0 ohm/mm  (line: 60.0 ohm)
*   C     from a 2D finite-difference Laplace solution of the cross-section (five equal lines between
*         the planes, 5 nm grid, 16 um wide; a 10 nm grid agrees within 0.6 %), times er:
*         C_g (v to planes) = 244.6 fF/mm, C_m (adjacent) = 28.7 fF/mm, self C_s = C_g + 2 C_m
*         = 302.0 fF/mm (0.906 pF over 3 mm); a and b carry C_g + C_m (273.3 fF/mm) to ground for their
*         quiet outer neighbours; a-b coupling 0.28 fF/mm is left out (the victim screens it)
*   L_ext from the same solution, TEM in a homogeneous dielectric: [L] = mu0 eps0 [C_air]^-1
*         L_ext = 0.1464 nH/mm, L_m(adjacent) = 0.01402 nH/mm (K = 0.0958),
*         L_m(a-b) = 0.00134 nH/mm (K = 0.00918); flight time sqrt(L C) = 6.6 ps/mm (20 ps over 3 mm)
*   Z_int (skin), the target the five branches are fitted to:
*         strip, current crowding to its two plane-facing faces:  (k rho / 2w) coth(k t / 2), k = (1+j)/delta
*         return in the two planes, each over W_ret = w + 2h:      (1+j) sqrt(pi f mu0 rho) / (2 W_ret)
*         6 GHz: strip 20.2 + j3.9, return 5.6 + j5.6 ohm/mm.  Branch corners f_k = 0.5, 2, 8, 32,
*         128 GHz, R_k from a non-negative least-squares fit of Re and Im over 0.3-40 GHz: R within
*         -0.9..+2.3 % of the target from 1 to 40 GHz (-3 % at 0.1 GHz, where the return really spreads
*         in the planes), internal reactance within -2..+5 %.
*         R_k (ohm/mm) = 2.612, 0.640, 5.794, 1.384, 130.9;  L_k (nH/mm) = 0.831, 0.051, 0.115, 0.0069, 0.163
*         At low frequency these branches hold 1.17 nH/mm (the spread return's larger loop); below 1 GHz
*         the internal reactance is under 20 % of R, so there the response is set by R_dc and C.
*   G     tan d = 0.002 on C_s (dielectric loss of the mutual capacitance folded to ground, 0.2 % effect):
*         Debye branches at 0.3, 3, 30 GHz, C_j = 1.037, 0.852, 1.042 fF/mm, R_j = tau_j / C_j;
*         G/(omega C_s) within 0.0019..0.0021 from 0.3 to 30 GHz; they add 2.9 fF/mm (1 %) at low frequency.
*   Series impedance of v from these element values (catrak/channel.py series_impedance):
*         f (GHz)     0.1    1      3      6      12     20
*         R (ohm/mm)  20.1   22.3   23.8   25.6   28.6   31.8
*         wL (ohm/mm) 0.81   4.0    8.6    15.1   26.5   41.1     (L_ext plus internal)
*   RC-dominance at 6 GHz: R / (omega L) = 25.6 / 15.1 = 1.70 (omega L_ext alone: 5.5 ohm/mm, ratio 4.6).
*   Crosstalk: homogeneous stripline, so C_m/C_s = 0.095 and L_m/L_s = 0.096 nearly equal. For a
*   lossless TEM line that would mean little FEXT (dissertation Chapter 3.2, FEXT from
*   C_m/C_s - L_m/L_s; NEXT coefficient (C_m/C_s + L_m/L_s)/4 = 0.048), but this line is RC-dominant
*   (R > omega L): it couples diffusively through C_m along its length, and the far end gets about as
*   much as the near end. Simulated on this ladder (catrak/channel.py crosstalk(): line a driven by an
*   ideal source behind 40 ohm, a ch_end at each of the six ends, 40 ohm behind the other TX ends,
*   50 ohm behind every RX end, as in the lane), the victim's pad voltage against the source at 6 GHz:
*                     tt       ss       ff
*     far end (FEXT)  -35.1    -35.4    -35.2  dB
*     near end (NEXT) -35.8    -36.9    -34.9  dB
*     line a through  -13.0    -14.9    -11.2  dB   (a's own RX pad)
*   so about 22 dB below the driven line's own far-end signal at both ends of the victim.
*
* Strobe shields (bench/lane.sp, triple 2; bench/char_strobe.sp): the strobe's line sits between
* two grounded shields, quiet lines of this cross-section (w = 1.0 um at the 2.0 um pitch) held at
* the TX ground at their TX ends and ended by rx_term at their RX ends; the DQ lines keep their two
* switching neighbours. What they cost (estimates from the stated cross-section, not a layout):
*   lines      two more a strobe: a slice of 16 DQ and its strobe goes from 17 to 19 lines, at the
*              2.0 um pitch from 34 to 38 um of interposer width (+4 um, +12 %);
*   ends       as modelled, each shield has a signal line's pad and bump at each die (ch_end), so
*              two more bumps a strobe on each die (four in all); a shield tied instead to the
*              stripline's ground planes through vias at both ends (and along its length) needs no
*              bump, only the vias to the planes 0.48 um above and below it, and is quieter than
*              the modelled shield, whose ends are 40 ohm and 50 ohm.
* What the three-line model leaves out: the DQ lines beyond the shields (the strobe's second
* neighbours) are not coupled to the strobe in the lane at all (each triple is its own
* ch_line3mm). From the same five-line solution, a line two pitches away couples by C = 0.28 fF/mm
* (1.0 % of the adjacent 28.7 fF/mm) and K = 0.0092 (9.6 % of the adjacent 0.0958); the line
* couples mostly through C_m (RC-dominant, above), so the strobe's second-neighbour crosstalk is
* estimated at about 1 % of what the adjacent DQ lines gave it, and at most 10 % if the inductive
* share ruled: at ss at most about 1.5 ps p-p of the 15.64 ps p-p lane strobe TIE with switching
* neighbours (lane.dqs_lane_tie before the shields), probably near 0.15 ps. Not simulated (no five-line
* deck).
*
* Measured with catrak/channel.py (ngspice .ac, line alone, ideal source behind 40 ohm, 50 ohm end,
* neighbours 40 ohm at their inputs and 50 ohm at their outputs):
*   tt (rscale = cscale = 1):  loss_db = 20 log10(|H(0)|/|H(6 GHz)|) = 2.494 dB, H(0) = 1/3 (60.0 ohm)
*   ss (1.2, 1.2): 3.43 dB (72 ohm);  ff (0.8, 0.8): 1.72 dB (48 ohm)
*   A numpy nodal solution of the same ladder gives 2.4946 dB at tt.
*   Pulse check: a one-UI (83.33 ps, 5 ps edges) 1 V pulse through 40 ohm into the line and 50 ohm:
*   transient against the inverse FFT of the .ac H(f) times the pulse's spectrum, largest difference
*   0.03 % of the pulse peak (0.311 V at 123 ps), tt.
*   With L = 0 and R held at R_dc the ladder would lose 2.91 dB: the inductance, though smaller than R,
*   still lifts the response near 6 GHz, and the skin R adds loss; both are kept.
*
* References: "Design of High-Density Power-Efficient Transceiver for Next-Generation HBM" (H.-G. Ko),
* Chapter 5.2.2 (R >> omega L on interposer wires: modelled as a distributed-RC line of lumped
* pi-segments; low-impedance TX and RX terminations widen the bandwidth at the cost of swing, so the
* loss is taken between 40 ohm and 50 ohm) and Chapter 3 (RLGC matrices of coupled wires, Z0 and the
* transfer function of an RC-dominant line depend on the terminations; FEXT from C_m/C_s - L_m/L_s).
* "Co-design of CML IO and Interposer Channel for Low Area and Power Signaling" (M. W. Chaudhary,
* A. Heinig), Section II (the interposer line as RLGC(f): DC loss, skin-effect R rising with frequency,
* dielectric G) and Section IV (attenuation from R0 + Rs sqrt(f)).
*
.subckt ch_line3mm a_in v_in b_in a_out v_out b_out

.subckt ch_line3mm_sec ai vi bi ao vo bo
* one 0.2 mm pi-section of the three coupled lines (values per section = per-mm value x 0.2)
* line a: series R_dc, L_ext, five skin branches R_k || L_k
Ra_dc ai a1 {4*rscale}
La_ext a1 a2 29.27p
Ra_sk1 a2 a3 {0.5224*rscale}
La_sk1 a2 a3 166.3p
Ra_sk2 a3 a4 {0.128*rscale}
La_sk2 a3 a4 10.18p
Ra_sk3 a4 a5 {1.159*rscale}
La_sk3 a4 a5 23.05p
Ra_sk4 a5 a6 {0.2768*rscale}
La_sk4 a5 a6 1.377p
Ra_sk5 a6 ao {26.17*rscale}
La_sk5 a6 ao 32.54p
* line v: series R_dc, L_ext, five skin branches R_k || L_k
Rv_dc vi v1 {4*rscale}
Lv_ext v1 v2 29.27p
Rv_sk1 v2 v3 {0.5224*rscale}
Lv_sk1 v2 v3 166.3p
Rv_sk2 v3 v4 {0.128*rscale}
Lv_sk2 v3 v4 10.18p
Rv_sk3 v4 v5 {1.159*rscale}
Lv_sk3 v4 v5 23.05p
Rv_sk4 v5 v6 {0.2768*rscale}
Lv_sk4 v5 v6 1.377p
Rv_sk5 v6 vo {26.17*rscale}
Lv_sk5 v6 vo 32.54p
* line b: series R_dc, L_ext, five skin branches R_k || L_k
Rb_dc bi b1 {4*rscale}
Lb_ext b1 b2 29.27p
Rb_sk1 b2 b3 {0.5224*rscale}
Lb_sk1 b2 b3 166.3p
Rb_sk2 b3 b4 {0.128*rscale}
Lb_sk2 b3 b4 10.18p
Rb_sk3 b4 b5 {1.159*rscale}
Lb_sk3 b4 b5 23.05p
Rb_sk4 b5 b6 {0.2768*rscale}
Lb_sk4 b5 b6 1.377p
Rb_sk5 b6 bo {26.17*rscale}
Lb_sk5 b6 bo 32.54p
* mutual inductance of the external inductances
Kav La_ext Lv_ext 0.09582
Kvb Lv_ext Lb_ext 0.09582
Kab La_ext Lb_ext 0.009182
* shunt capacitance, half a section at each end (the pi halves of neighbouring sections add)
Ca_gi ai 0 {27.33f*cscale}
Ca_go ao 0 {27.33f*cscale}
Cv_gi vi 0 {24.46f*cscale}
Cv_go vo 0 {24.46f*cscale}
Cb_gi bi 0 {27.33f*cscale}
Cb_go bo 0 {27.33f*cscale}
Cav_mi ai vi {2.867f*cscale}
Cav_mo ao vo {2.867f*cscale}
Cvb_mi vi bi {2.867f*cscale}
Cvb_mo vo bo {2.867f*cscale}
* dielectric loss: three series R-C (Debye) branches per node, half a section at each end
Ra_d1i ai a_d1i {5.118e+06*rscale}
Ca_d1i a_d1i 0 {0.1037f*cscale}
Ra_d2i ai a_d2i {6.225e+05*rscale}
Ca_d2i a_d2i 0 {0.08522f*cscale}
Ra_d3i ai a_d3i {5.089e+04*rscale}
Ca_d3i a_d3i 0 {0.1042f*cscale}
Ra_d1o ao a_d1o {5.118e+06*rscale}
Ca_d1o a_d1o 0 {0.1037f*cscale}
Ra_d2o ao a_d2o {6.225e+05*rscale}
Ca_d2o a_d2o 0 {0.08522f*cscale}
Ra_d3o ao a_d3o {5.089e+04*rscale}
Ca_d3o a_d3o 0 {0.1042f*cscale}
Rv_d1i vi v_d1i {5.118e+06*rscale}
Cv_d1i v_d1i 0 {0.1037f*cscale}
Rv_d2i vi v_d2i {6.225e+05*rscale}
Cv_d2i v_d2i 0 {0.08522f*cscale}
Rv_d3i vi v_d3i {5.089e+04*rscale}
Cv_d3i v_d3i 0 {0.1042f*cscale}
Rv_d1o vo v_d1o {5.118e+06*rscale}
Cv_d1o v_d1o 0 {0.1037f*cscale}
Rv_d2o vo v_d2o {6.225e+05*rscale}
Cv_d2o v_d2o 0 {0.08522f*cscale}
Rv_d3o vo v_d3o {5.089e+04*rscale}
Cv_d3o v_d3o 0 {0.1042f*cscale}
Rb_d1i bi b_d1i {5.118e+06*rscale}
Cb_d1i b_d1i 0 {0.1037f*cscale}
Rb_d2i bi b_d2i {6.225e+05*rscale}
Cb_d2i b_d2i 0 {0.08522f*cscale}
Rb_d3i bi b_d3i {5.089e+04*rscale}
Cb_d3i b_d3i 0 {0.1042f*cscale}
Rb_d1o bo b_d1o {5.118e+06*rscale}
Cb_d1o b_d1o 0 {0.1037f*cscale}
Rb_d2o bo b_d2o {6.225e+05*rscale}
Cb_d2o b_d2o 0 {0.08522f*cscale}
Rb_d3o bo b_d3o {5.089e+04*rscale}
Cb_d3o b_d3o 0 {0.1042f*cscale}
.ends ch_line3mm_sec

* 15 sections of 0.2 mm in cascade
Xs1 a_in v_in b_in a1 v1 b1 ch_line3mm_sec
Xs2 a1 v1 b1 a2 v2 b2 ch_line3mm_sec
Xs3 a2 v2 b2 a3 v3 b3 ch_line3mm_sec
Xs4 a3 v3 b3 a4 v4 b4 ch_line3mm_sec
Xs5 a4 v4 b4 a5 v5 b5 ch_line3mm_sec
Xs6 a5 v5 b5 a6 v6 b6 ch_line3mm_sec
Xs7 a6 v6 b6 a7 v7 b7 ch_line3mm_sec
Xs8 a7 v7 b7 a8 v8 b8 ch_line3mm_sec
Xs9 a8 v8 b8 a9 v9 b9 ch_line3mm_sec
Xs10 a9 v9 b9 a10 v10 b10 ch_line3mm_sec
Xs11 a10 v10 b10 a11 v11 b11 ch_line3mm_sec
Xs12 a11 v11 b11 a12 v12 b12 ch_line3mm_sec
Xs13 a12 v12 b12 a13 v13 b13 ch_line3mm_sec
Xs14 a13 v13 b13 a14 v14 b14 ch_line3mm_sec
Xs15 a14 v14 b14 a_out v_out b_out ch_line3mm_sec

.ends ch_line3mm
