* rx_pcpd: pulse-to-charge baud-rate phase detector of the DQ lane, with its 4-bit offset DAC.
* After "Design of High-Density Power-Efficient Transceiver for Next-Generation HBM", Section 4.3.1
* (operation: a DQ edge between two strobe edges splits a charging window in two, one capacitor takes
* the part before the edge and the other the part after it, and a sampler compares them), Section
* 4.3.2 (offset calibration: a 4-bit code found by a binary search against the trained sampling
* point) and Section 4.4 (Fig. 4.16: a capacitor DAC set by the code on one side, the other side
* fixed at the middle code 1000; Fig. 4.14: a PMOS-input StrongARM for inputs below an NMOS
* threshold, then an RS latch; here a NAND set/reset latch).
*
* Ports: dq (received DQ, full swing, from dqs_buf used as a slicer), dqs_i, dqs_q (6 GHz clocks,
* dqs_q 0.5 UI after dqs_i), cal0..cal3 (offset code, cal0 = LSB, static CMOS levels), up (output),
* VDD, VSS.
*
* Function and polarity contract (simulated at tt, ss and ff):
*   The charging window is "dqs_i high" (1 UI, from the even bit's centre to the odd bit's centre),
*   delayed inside the cell by a replica of the slicer's delay. Cm charges while dq is low, Cp
*   while dq is high, and the sampler compares them after the window closes.
*   up = 1 when v(cm) > v(cp) at the decision.
*   RISING DQ edge (even bit 0, odd bit 1): up = 1 when the edge at the samplers' input came AFTER
*     dqs_q's rise (DQS early: the delay code should go up), up = 0 when it came before.
*   FALLING DQ edge (even bit 1, odd bit 0): the inverted answer (up = 1 when the edge came before).
*   No edge in the window (even bit = odd bit): one capacitor takes the whole window, so up = the
*     bit's complement (0 for 11, 1 for 00, as simulated). This is a don't-care, and the logic must
*     skip it.
*
* Topology:
*   - Three identical input inverters (slvt 10n/10p), one each on dq, dqs_i and dqs_q, so the input
*     stages cancel in the null.
*   - Replica delay: dqs_i -> 6 inverters (ia1..ia6, slvt, with trimming fan-out on ia2 and ia6) is
*     the window tap. The dq path is dq -> inverter -> dqh (inverter) / dql (transmission gate).
*     The clock path is longer than the dq path by the slicer's delay (26.8 ps at tt). slvt was
*     chosen because, of the kit's flavours, its chain delay tracks the slicer best over corners.
*     8-stage chains, ss/tt and ff/tt delay ratio: slvt 1.44 / 0.748, lvt 1.475 / 0.726,
*     rvt 1.525 / 0.70. The slicer: 1.45 / 0.77, from dqs_buf's header.
*   - Window logic: gm = NAND(ia6, dql), gp = NAND(ia6, dqh), gd = NAND(gm, gp).
*   - Charge pump: one always-on pmos_rvt tail (gate at VSS, about 26 uA at tt) steered three ways
*     by pmos_lvt switches of equal size: to Cm (gm), to Cp (gp), or to VSS (dump, gd). The tail's
*     drain node then stays at one Vsg whichever branch conducts. Switching the tail itself moved
*     about 4 ps of charge per window (see notes/rx_pcpd-tail-node.md).
*   - Capacitors: Cm = Cp = 2.35 fF plus the DAC plus device loads, about 6 fF each.
*   - DAC: binary units with bottom-plate NMOS switches on both sides. Cp's units are driven by cal,
*     Cm's by NOT cal, and Cm has one more always-on LSB unit (Cp has its always-off twin). So
*     Cm - Cp = 2 (8 - code) units, and the total is the same at every code.
*   - Reset: nmos_slvt 10 fins on each capacitor, rst = NOR(ia4, qa6). That is "dqs_i and dqs_q both
*     low" in the delayed frame. It ends 6.2 / 11 / 3.8 ps (tt / ss / ff) before the next window
*     opens.
*   - Sampler: PMOS-input StrongARM (slvt), clocked by cks = ia6 + 2 stages, so it evaluates about
*     3.7 ps after the window closes (tt). Its outputs go through skewed inverters (threshold above
*     the outputs' ~0.3 V common-mode rise during evaluation) into a NAND set/reset latch whose
*     output is up.
*
* Reset phase chosen: the caps are reset from dqs_q's fall plus the replica delay to ia4's rise
* (39 ps at tt, 34 ps ss, 42 ps ff). The sampler evaluates from 3.7 ps after the window closes and has
* 31 ps (tt) / 30 ps (ss) before the reset starts. Resetting at the window's own end would leave no
* time to compare.
*
* Timing at tt (ps, from dqs_i's rise at this pin = the samplers' clock edge = the even bit's
* centre; 1 UI = 83.3 ps; locked, delta = 0, cal 8; crossings at VDD/2, 4-instance scratch run):
*
*   DQ at samplers  ====== even bit ======X====== odd bit ======X== even ==
*   eye centres     ^ 0 (dqs_i rise)      |       ^ 83.3 (dqs_i fall)    ^ 166.7
*   dqs_i pin       /---------------------------------\_______________________________/--
*   dqs_q pin       ___________________/---------------------------------\_______________
*                                      41.7 (DQ edge at lock)            125.0
*   dq pin (DQ + slicer 26.8)                   X 68.5
*   window gm/gp           [33.7 ---- Cm ---------X 77.5 ------ Cp -----] 120.2
*   dump gd               off from 38.8 ..................................... on from 124.6
*   sampler cks     (resets) 40.5 ....................................\ 123.9 evaluates
*   sampler decides                                                       ~133 .. 144
*   up                                                                      144 .. 154 valid
*   rst (caps reset) ..\ 27.5                                                        155.3 /..
*
*   Null: the window's two parts balance when the DQ edge at the samplers' input sits at dqs_q's
*   rise + 0.16 ps (tt, cal 8). That is 0.5 UI from the sampling edges, on the eye centre, within
*   0.2 ps. The reference's window runs from DQS_I's rise to DQS_Q's rise (Section 4.3.1). There
*   that spans 1 UI, because its quadrature clocks run at a quarter of the data rate. Here dqs_q is
*   only 0.5 UI after dqs_i, so the same phases would give a 0.5 UI window centred on 20.8 ps, a
*   quarter UI before dqs_q, and would lock the samplers 0.25 UI off the eye centre. This window is
*   dqs_i high (1 UI), so its centre is dqs_q's rise, and no designed-in offset is left for the cal
*   code to remove.
*
* Interface as designed and simulated:
*   dq, dqs_i, dqs_q input: 1.27 fF each at tt (switched charge / VDD, measured; 1.11 ss, 1.50 ff).
*   up: full swing, drives 0.6 fF + wire (benched with 0.75 fF). Valid window, from dqs_i's rise:
*       up changes 1.73 to 1.85 UI at tt (1.57 to 1.66 ff, 2.04 to 2.17 ss) for edges >= 2 ps
*       from the null. At ss: 2.27 UI at 1 ps from the null (3.4 mV) and 2.28 UI at 0.6 mV. One ss
*       cycle within 0.05 ps of the null resolved at 2.48 UI (sampler metastability).
*       up then holds until the next decision, >= 2 UI later (>= 3.6 UI from this dqs_i rise at ff).
*       So up is valid from <= 2.3 UI to >= 3.3 UI in every simulated case except that one
*       near-null ss cycle, and the lane's read at 2.6 UI saw the decision in all of them.
*   Energy per dqs cycle (2 UI), from the cell's own supply, with dq toggling every UI (0101):
*       10.7 to 11.2 fJ tt, 9.3 to 9.7 fJ ss, 13.5 to 14.0 fJ ff. 10.3 fJ tt with fewer edges (111000).
*       The always-on tail is about 3 fJ of the tt figure (estimated: 26 uA x 0.7 V x 166.7 ps).
*   Gain (capacitor difference at the sampler clock): 8.4 mV/ps tt, 4.5 ss, 15.1 ff (cal 8),
*       linear within 1 % over +-20 ps at tt.
*   No .ic is needed: the capacitors are reset every cycle. up is unknown until the first compare
*       after a reset. Start-up was not characterised; the bench reads from the fourth dqs_i rise on.
*
* Null (delta where up flips, at the samplers' input, rising edges; bench/tb_rx_pcpd.sp):
*                            tt        ss        ff
*   cal 8, rising edge      +0.16     -0.99     +0.34   ps  (slicer delay 26.8 / 38.9 / 20.6 ps)
*   cal 8, falling edge     -0.67     -2.41     -0.18   ps  (slicer delay 27.1 / 39.6 / 20.8 ps)
*   cal 0                   +10.3 (up flips between +10.0 and +11.0; capacitor zero +9.7)
*   cal 15                  -8.5  (up flips between -9.0 and -8.0; capacitor zero -8.15)
*   The flip points use 1 ps steps. The figure inside each bracket is from the sampler's decision
*   times, which are slowest at the null. At codes 0 and 15 the two capacitors differ by 16 and 14
*   LSB, so the sampler's kickback differs too and moves the flip 0.3 to 0.6 ps beyond the
*   capacitor zero.
*   Null shift per LSB: 1.25 ps average (1.27 from code 0 to 8, 1.24 from 8 to 15). Range about
*   +10 / -8.7 ps around code 8. Monotonic: capacitor difference at delta 0 over all 16 codes (tt)
*   = -90.9 -77.8 -65.7 -54.2 -42.7 -32.2 -22.0 -12.0 -1.3 8.6 18.7 28.8 39.7 50.6 62.3 74.5 mV
*   (codes 0..15). Each step is positive, 9.9 to 13.1 mV, i.e. 1.2 to 1.4 ps at the local gain
*   (8.4 mV/ps at code 8, 9.1 to 9.4 at codes 0 and 15).
*   Tracking: the replica and the dq path are both slvt, so the null moves by -1.2 ps from tt to ss
*   and +0.2 ps from tt to ff. The slicer's delay (26.8 / 38.9 / 20.6) and the chain's
*   (x1.44 / x0.75) nearly agree. The cal code is not used for this.
*   Duty: the window is dqs_i's high time, so the null is the centre of that phase. It is dqs_q's
*   rise only when dqs_i's duty is 50 %, and it moves 0.83 ps per % of duty error. The bench's dqs_i
*   was high for 83.3 / 82.4 / 83.7 ps (tt / ss / ff), so -0.45 ps of the ss null and +0.2 ps of
*   the ff null come from the bench clock. At 50 % duty: about -0.5 ss and +0.1 ff.
*   Offset not simulated: mismatch was not run. With sigvt1 = 30 mV, the 4-fin sampler inputs give
*   about 21 mV of differential offset (1 sigma), 2.5 ps at tt (4.7 ps ss) against a cal range of
*   about +-9 ps. The capacitors are ideal and so match.
*
* Sizes (target -> equation -> choice):
*   input inverters: about 1.5 fF per input (the drivers' design load) -> 0.059 fF per fin of gate
*     -> 10n/10p slvt (1.27 fF measured at tt).
*   replica: window centre = dq edge at the steering switches + 0 -> clock path = slicer 26.8 ps +
*     dq path (9 ps, pin to steering) -> ia1 + 5 slvt stages (window opens 33.7 ps after dqs_i). The
*     dummy fan-out on ia2 (about +1.4 ps) and ia6 (about +0.7 ps) trimmed the measured tt null to
*     +0.16 ps.
*   tail: 0.12 to 0.2 V on ~6 fF in 0.5 UI -> I = 6f x (0.12..0.2) / 41.7p = 17..29 uA ->
*     pmos_rvt 1 fin at full gate drive (26 uA tt, 16 ss, 40 ff at Vsd 0.4 V, characterised).
*   steering and dump: equal Vsg in all three branches -> pmos_lvt 2 fins each (the tail's drain
*     sits at ~0.445 V at tt; a capacitor keeps its switch saturated up to ~0.25 V).
*   capacitors: gain 2I/C = 8.4 mV/ps at tt, so a 21 mV sampler offset is 2.5 ps -> 2.35 fF + DAC + loads.
*   DAC: LSB = 1.25 ps -> effective unit w = 2 C x 1.25 / 83.3 = 0.21 fF (C_node ~6 fF, shift =
*     T w / (2 C) per LSB with both sides moving). An off unit keeps Cu^2/(Cu+Cb) through its
*     floating bottom plate (Cb = 0.14 fF fitted). Effective binary weights then need
*     Cu = (w + sqrt(w^2 + 4 w Cb))/2 -> 0.307 / 0.533 / 0.966 / 1.818 fF
*     (notes/rx_pcpd-dac-weights.md). Switch fins 1/1/2/4 (R x Cu <= 2.7 ps).
*   reset: residue ~0.1 % within the reset time -> nmos_slvt 10 fins: 500 ohm x 6 fF = 3 ps at tt,
*     670 ohm x 7.2 fF = 4.8 ps at ss, so 7 tau in 34 ps.
*   sampler: offset and speed -> inputs 4 fins, tail 6, latch p 3 / n 2, resets 1 (slvt).
*   output: skewed inverters p3 slvt / n2 lvt. NAND latch: up side p3 / n4 series, other side p2 / n2.
*
* Simulated (pre-layout, schematic, ngspice, ASAP7 7nm_TT/SS/FF cards, corner headers from
* catrak.spice): bench/tb_rx_pcpd.sp, 16 instances per run, each with its own 50-ohm-fed inverter-
* pair clock and data drivers. Runs: tt cal 8 (delta -20..+20 ps, patterns 0101 / 0110 / 111000),
* tt cal 0, tt cal 15 (delta lists), tt all 16 codes at delta 0, ss cal 8, ff cal 8. A scratch
* 4-instance copy of the bench gave the tt waveform crossings in the diagram.
* Memory: a rising edge right after a no-edge window (111000 pattern) gave the same capacitor
* difference as in 0101 within 0.1 mV at tt and ff, and 0.9 mV (0.2 ps) at ss.
* Not done: mismatch (Monte Carlo), the lane (rx_amp + dqs_buf driving dq, dqs_dist driving the
* clocks), supply noise, layout.
*
.subckt rx_pcpd dq dqs_i dqs_q cal0 cal1 cal2 cal3 up VDD VSS
* ---- dqs_i replica chain
NIa1n ia1 dqs_i VSS VSS nmos_slvt nfin=10 l=21n
NIa1p ia1 dqs_i VDD VDD pmos_slvt nfin=10 l=21n
NIa2n ia2 ia1 VSS VSS nmos_slvt nfin=1 l=21n
NIa2p ia2 ia1 VDD VDD pmos_slvt nfin=1 l=21n
NIa3n ia3 ia2 VSS VSS nmos_slvt nfin=1 l=21n
NIa3p ia3 ia2 VDD VDD pmos_slvt nfin=1 l=21n
NIa4n ia4 ia3 VSS VSS nmos_slvt nfin=1 l=21n
NIa4p ia4 ia3 VDD VDD pmos_slvt nfin=1 l=21n
NIa5n ia5 ia4 VSS VSS nmos_slvt nfin=1 l=21n
NIa5p ia5 ia4 VDD VDD pmos_slvt nfin=1 l=21n
NIa6n ia6 ia5 VSS VSS nmos_slvt nfin=2 l=21n
NIa6p ia6 ia5 VDD VDD pmos_slvt nfin=2 l=21n
* fan-out loads that trim the chain delay (dummy inverters)
NLd2n dl2 ia2 VSS VSS nmos_slvt nfin=1 l=21n
NLd2p dl2 ia2 VDD VDD pmos_slvt nfin=1 l=21n
NLd6n dl6 ia6 VSS VSS nmos_slvt nfin=1 l=21n
NLd6p dl6 ia6 VDD VDD pmos_slvt nfin=1 l=21n
* SA clock: cks = ia6 delayed two stages (wb carries a dummy load: about 3 ps after the window closes)
NIa7n wb ia6 VSS VSS nmos_slvt nfin=1 l=21n
NIa7p wb ia6 VDD VDD pmos_slvt nfin=1 l=21n
NLdwn dlw wb VSS VSS nmos_slvt nfin=1 l=21n
NLdwp dlw wb VDD VDD pmos_slvt nfin=1 l=21n
NCkn cks wb VSS VSS nmos_slvt nfin=2 l=21n
NCkp cks wb VDD VDD pmos_slvt nfin=2 l=21n
* ---- dqs_q chain (reset start)
NQa1n qa1 dqs_q VSS VSS nmos_slvt nfin=10 l=21n
NQa1p qa1 dqs_q VDD VDD pmos_slvt nfin=10 l=21n
NQa2n qa2 qa1 VSS VSS nmos_slvt nfin=1 l=21n
NQa2p qa2 qa1 VDD VDD pmos_slvt nfin=1 l=21n
NQa3n qa3 qa2 VSS VSS nmos_slvt nfin=1 l=21n
NQa3p qa3 qa2 VDD VDD pmos_slvt nfin=1 l=21n
NQa4n qa4 qa3 VSS VSS nmos_slvt nfin=1 l=21n
NQa4p qa4 qa3 VDD VDD pmos_slvt nfin=1 l=21n
NQa5n qa5 qa4 VSS VSS nmos_slvt nfin=1 l=21n
NQa5p qa5 qa4 VDD VDD pmos_slvt nfin=1 l=21n
NQa6n qa6 qa5 VSS VSS nmos_slvt nfin=1 l=21n
NQa6p qa6 qa5 VDD VDD pmos_slvt nfin=1 l=21n
* reset = NOR(ia4, qa6)
NRp1 r1  ia4 VDD VDD pmos_slvt nfin=3 l=21n
NRp2 rst qa6 r1  VDD pmos_slvt nfin=3 l=21n
NRn1 rst ia4 VSS VSS nmos_slvt nfin=2 l=21n
NRn2 rst qa6 VSS VSS nmos_slvt nfin=2 l=21n
* ---- dq path
NDa1n dn1 dq VSS VSS nmos_slvt nfin=10 l=21n
NDa1p dn1 dq VDD VDD pmos_slvt nfin=10 l=21n
NDsn dqh dn1 VSS VSS nmos_slvt nfin=2 l=21n
NDsp dqh dn1 VDD VDD pmos_slvt nfin=2 l=21n
NDtn dql VDD dn1 VSS nmos_slvt nfin=2 l=21n
NDtp dql VSS dn1 VDD pmos_slvt nfin=2 l=21n
* ---- window gating: gm = NAND(ia6, dql), gp = NAND(ia6, dqh), dump gd = NAND(gm, gp)
NGm1 gm  dql VDD VDD pmos_slvt nfin=1 l=21n
NGm2 gm  ia6 VDD VDD pmos_slvt nfin=1 l=21n
NGm3 gm  dql gm_n VSS nmos_slvt nfin=2 l=21n
NGm4 gm_n ia6 VSS VSS nmos_slvt nfin=2 l=21n
NGp1 gp  dqh VDD VDD pmos_slvt nfin=1 l=21n
NGp2 gp  ia6 VDD VDD pmos_slvt nfin=1 l=21n
NGp3 gp  dqh gp_n VSS nmos_slvt nfin=2 l=21n
NGp4 gp_n ia6 VSS VSS nmos_slvt nfin=2 l=21n
NGd1 gd  gm  VDD VDD pmos_slvt nfin=1 l=21n
NGd2 gd  gp  VDD VDD pmos_slvt nfin=1 l=21n
NGd3 gd  gm  gd_n VSS nmos_slvt nfin=2 l=21n
NGd4 gd_n gp VSS VSS nmos_slvt nfin=2 l=21n
* ---- tail (always on) and three-way steering
NTl  t   VSS  VDD VDD pmos_rvt nfin=1 l=21n
NSd  VSS gd  t   VDD pmos_lvt nfin=2 l=21n
NSm  cm  gm  t   VDD pmos_lvt nfin=2 l=21n
NSp  cp  gp  t   VDD pmos_lvt nfin=2 l=21n
* ---- capacitors and DAC
C0m cm VSS {2.35f*cscale}
C0p cp VSS {2.35f*cscale}
CUm0 cm bm0 {0.307f*cscale}
CUm1 cm bm1 {0.307f*cscale}
CUm2 cm bm2 {0.533f*cscale}
CUm3 cm bm3 {0.966f*cscale}
CUm4 cm bm4 {1.818f*cscale}
NWm0 bm0 VDD   VSS VSS nmos_lvt nfin=1 l=21n
NWm1 bm1 calb0 VSS VSS nmos_lvt nfin=1 l=21n
NWm2 bm2 calb1 VSS VSS nmos_lvt nfin=1 l=21n
NWm3 bm3 calb2 VSS VSS nmos_lvt nfin=2 l=21n
NWm4 bm4 calb3 VSS VSS nmos_lvt nfin=4 l=21n
CUp0 cp bp0 {0.307f*cscale}
CUp1 cp bp1 {0.307f*cscale}
CUp2 cp bp2 {0.533f*cscale}
CUp3 cp bp3 {0.966f*cscale}
CUp4 cp bp4 {1.818f*cscale}
NWp0 bp0 VSS   VSS VSS nmos_lvt nfin=1 l=21n
NWp1 bp1 cal0  VSS VSS nmos_lvt nfin=1 l=21n
NWp2 bp2 cal1  VSS VSS nmos_lvt nfin=1 l=21n
NWp3 bp3 cal2  VSS VSS nmos_lvt nfin=2 l=21n
NWp4 bp4 cal3  VSS VSS nmos_lvt nfin=4 l=21n
NBi0n calb0 cal0 VSS VSS nmos_rvt nfin=1 l=21n
NBi0p calb0 cal0 VDD VDD pmos_rvt nfin=1 l=21n
NBi1n calb1 cal1 VSS VSS nmos_rvt nfin=1 l=21n
NBi1p calb1 cal1 VDD VDD pmos_rvt nfin=1 l=21n
NBi2n calb2 cal2 VSS VSS nmos_rvt nfin=1 l=21n
NBi2p calb2 cal2 VDD VDD pmos_rvt nfin=1 l=21n
NBi3n calb3 cal3 VSS VSS nmos_rvt nfin=1 l=21n
NBi3p calb3 cal3 VDD VDD pmos_rvt nfin=1 l=21n
* ---- reset
NXm cm rst VSS VSS nmos_slvt nfin=10 l=21n
NXp cp rst VSS VSS nmos_slvt nfin=10 l=21n
* ---- PMOS-input StrongARM
NAt  s   cks VDD VDD pmos_slvt nfin=6 l=21n
NAi1 x1  cm  s   VDD pmos_slvt nfin=4 l=21n
NAi2 x2  cp  s   VDD pmos_slvt nfin=4 l=21n
NAp1 oa  ob  x1  VDD pmos_slvt nfin=3 l=21n
NAp2 ob  oa  x2  VDD pmos_slvt nfin=3 l=21n
NAn1 oa  ob  VSS VSS nmos_slvt nfin=2 l=21n
NAn2 ob  oa  VSS VSS nmos_slvt nfin=2 l=21n
NAr1 oa  cks VSS VSS nmos_slvt nfin=1 l=21n
NAr2 ob  cks VSS VSS nmos_slvt nfin=1 l=21n
NAr3 x1  cks VSS VSS nmos_slvt nfin=1 l=21n
NAr4 x2  cks VSS VSS nmos_slvt nfin=1 l=21n
* ---- output latch: skewed inverters (threshold above the sampler's ~0.3 V common-mode rise)
* then a NAND set/reset latch whose output is up (set by ob, reset by oa)
NUan oab oa  VSS VSS nmos_lvt nfin=2 l=21n
NUap oab oa  VDD VDD pmos_slvt nfin=3 l=21n
NUbn obb ob  VSS VSS nmos_lvt nfin=2 l=21n
NUbp obb ob  VDD VDD pmos_slvt nfin=3 l=21n
NQ1  up  obb VDD VDD pmos_slvt nfin=3 l=21n
NQ2  up  qb  VDD VDD pmos_slvt nfin=2 l=21n
NQ3  up  obb nq  VSS nmos_slvt nfin=4 l=21n
NQ4  nq  qb  VSS VSS nmos_slvt nfin=4 l=21n
NQ5  qb  oab VDD VDD pmos_slvt nfin=2 l=21n
NQ6  qb  up  VDD VDD pmos_slvt nfin=2 l=21n
NQ7  qb  oab nqb VSS nmos_slvt nfin=2 l=21n
NQ8  nqb up  VSS VSS nmos_slvt nfin=2 l=21n
* ---- wire loads
Cw_ia1 ia1 VSS {0.15f*cscale*wirescale}
Cw_ia2 ia2 VSS {0.15f*cscale*wirescale}
Cw_ia3 ia3 VSS {0.15f*cscale*wirescale}
Cw_ia4 ia4 VSS {0.15f*cscale*wirescale}
Cw_ia5 ia5 VSS {0.15f*cscale*wirescale}
Cw_ia6 ia6 VSS {0.15f*cscale*wirescale}
Cw_wb  wb  VSS {0.15f*cscale*wirescale}
Cw_dlw dlw VSS {0.15f*cscale*wirescale}
Cw_dl2 dl2 VSS {0.15f*cscale*wirescale}
Cw_dl6 dl6 VSS {0.15f*cscale*wirescale}
Cw_cks cks VSS {0.15f*cscale*wirescale}
Cw_qa1 qa1 VSS {0.15f*cscale*wirescale}
Cw_qa2 qa2 VSS {0.15f*cscale*wirescale}
Cw_qa3 qa3 VSS {0.15f*cscale*wirescale}
Cw_qa4 qa4 VSS {0.15f*cscale*wirescale}
Cw_qa5 qa5 VSS {0.15f*cscale*wirescale}
Cw_qa6 qa6 VSS {0.15f*cscale*wirescale}
Cw_r1  r1  VSS {0.15f*cscale*wirescale}
Cw_rst rst VSS {0.15f*cscale*wirescale}
Cw_dn1 dn1 VSS {0.15f*cscale*wirescale}
Cw_dqh dqh VSS {0.15f*cscale*wirescale}
Cw_dql dql VSS {0.15f*cscale*wirescale}
Cw_gm  gm  VSS {0.15f*cscale*wirescale}
Cw_gp  gp  VSS {0.15f*cscale*wirescale}
Cw_gm_n gm_n VSS {0.15f*cscale*wirescale}
Cw_gp_n gp_n VSS {0.15f*cscale*wirescale}
Cw_gd  gd  VSS {0.15f*cscale*wirescale}
Cw_gd_n gd_n VSS {0.15f*cscale*wirescale}
Cw_t   t   VSS {0.15f*cscale*wirescale}
Cw_cm  cm  VSS {0.15f*cscale*wirescale}
Cw_cp  cp  VSS {0.15f*cscale*wirescale}
Cw_bm0 bm0 VSS {0.15f*cscale*wirescale}
Cw_bm1 bm1 VSS {0.15f*cscale*wirescale}
Cw_bm2 bm2 VSS {0.15f*cscale*wirescale}
Cw_bm3 bm3 VSS {0.15f*cscale*wirescale}
Cw_bm4 bm4 VSS {0.15f*cscale*wirescale}
Cw_bp0 bp0 VSS {0.15f*cscale*wirescale}
Cw_bp1 bp1 VSS {0.15f*cscale*wirescale}
Cw_bp2 bp2 VSS {0.15f*cscale*wirescale}
Cw_bp3 bp3 VSS {0.15f*cscale*wirescale}
Cw_bp4 bp4 VSS {0.15f*cscale*wirescale}
Cw_calb0 calb0 VSS {0.15f*cscale*wirescale}
Cw_calb1 calb1 VSS {0.15f*cscale*wirescale}
Cw_calb2 calb2 VSS {0.15f*cscale*wirescale}
Cw_calb3 calb3 VSS {0.15f*cscale*wirescale}
Cw_s   s   VSS {0.15f*cscale*wirescale}
Cw_x1  x1  VSS {0.15f*cscale*wirescale}
Cw_x2  x2  VSS {0.15f*cscale*wirescale}
Cw_oa  oa  VSS {0.15f*cscale*wirescale}
Cw_ob  ob  VSS {0.15f*cscale*wirescale}
Cw_oab oab VSS {0.15f*cscale*wirescale}
Cw_obb obb VSS {0.15f*cscale*wirescale}
Cw_qb  qb  VSS {0.15f*cscale*wirescale}
Cw_nq  nq  VSS {0.15f*cscale*wirescale}
Cw_nqb nqb VSS {0.15f*cscale*wirescale}
.ends rx_pcpd
