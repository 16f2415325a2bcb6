* rx_sa: data sampler of the DQ bit (two instances: even on cki, odd on ckib). A PMOS-input
* StrongARM latch with a 5-bit trim DAC on its integration nodes, and an SR latch that holds the
* decision for the whole clock period.
*
* Function: on each RISING edge of clk, q = 1 if inp - inn is above the trip point (0 at code 16),
* qb = not q; q and qb hold until the next rising edge. The StrongARM evaluates while its internal
* clock ckb is low, so clk is inverted inside the cell (Nci); it resets while clk is low.
*
* Topology: the PMOS-input StrongARM followed by an RS latch, as the sampler of "Design of
* High-Density Power-Efficient Transceiver for Next-Generation HBM", Section 4.4 (Fig. 4.14): the
* input common mode (about 0.21 V from rx_amp) is below an NMOS threshold, so the pair is PMOS.
*   - Nci: clk -> ckb inverter. Nt: PMOS tail (gate ckb). N1/N2: input pair, drains dp/dn (the
*     integration nodes). N3/N4: cross-coupled PMOS from dp/dn to the latch outputs lp/ln.
*     N5/N6: cross-coupled NMOS. N7..N10: reset NMOS (gate ckb) pull dp, dn, lp, ln to VSS.
*     Evaluation: dp/dn charge up from 0 V, the side with the lower input gate faster; N3/N4
*     conduct once dp/dn pass |Vtp|; lp/ln regenerate. inp > inn -> ln to VDD, lp back to 0 V.
*     At the end of a decision dp and dn are both at VDD (no static current).
*   - Output buffers lp -> lpb, ln -> lnb (each StrongARM output sees one inverter input whatever
*     the latch state: no state-dependent load), then a NAND SR latch: q = NAND(lnb, qb),
*     qb = NAND(lpb, q). In reset lpb = lnb = 1 and the latch holds. q rises one gate after lnb
*     falls; q falls two gates after lpb falls (qb rises first), hence the longer q-fall delay.
*   - Trim DAC (offset binary, code = trim4..trim0, 16 = no added offset): NMOS varactors (drain =
*     source = dp or dn, gate switched). Bit k: 2^k fins on dp with gate bb_k = trim_k (two local
*     inverters) and 2^k fins on dn with gate nb_k = not trim_k (one local inverter). A fixed
*     one-fin on-varactor on dn (gate tie1 = VDD from a tie inverter) and a one-fin off one on dp
*     centre the code: on-fins(dp) - on-fins(dn) = 2*(code - 16), total constant.
*     More capacitance on dp slows dp, as a higher inp would: higher code -> lower trip point.
*     Every varactor gate is driven by a local inverter sized to its load (1 to 2 varactor fins a
*     driver fin), so both sides see matched gate impedances whatever drives the trim pins (see
*     notes/rx_sa-trim-offset.md: with the code lines straight on the gates, a 1 kohm trim source
*     moved the code-16 trip point by +2.5 mV).
*   - No ideal source; every local net carries its estimated wire load; qb carries a 0.11 fF
*     dummy (ideal C) for q's rx_dmx4 input.
*
* Interface, as simulated (bench/tb_rx_sa.sp; pre-layout, ngspice, ASAP7 7nm_TT/SS/FF cards;
* 2.7 kohm source per input with 1.5 fF on each input node, clk from a 4n/4p inverter, q loaded by
* a 1-fin inverter; code 16 unless stated):
*   inp, inn : gate inputs. Gate charge per volt on each input, from slow ramps between equal clock
*              phases (kickback cancels), fF:        tt          ss          ff
*                reset phase, common-mode ramp     0.33/0.34   0.44/0.45   0.33/0.33
*                reset phase, differential ramp    0.81/0.39   0.79/0.53   0.85/0.36
*                evaluation (settled), cm ramp     1.37/1.42   1.16/1.20   1.72/1.77
*                evaluation (settled), diff ramp   1.29/1.40   1.09/1.17   1.60/1.75
*              (inp/inn; in reset the tail floats at the lower input + |Vtp|, hence the uneven
*              differential figures; in evaluation the pair is fully on.) The ~1.5 fF target holds
*              at tt and ss; at ff the settled evaluation phase reaches 1.77 fF.
*   clk      : full swing, 6 GHz; decides on the rising edge. Load: the Nci inverter (6n + 4p fins);
*              charge into the pin per rising edge over VDD: 0.59 / 0.52 / 0.70 fF (tt / ss / ff).
*   trim0..4 : static CMOS levels, trim0 = LSB; each pin drives one local inverter (1 to 8 fins).
*   q, qb    : full swing, held by the SR latch from the clk-to-q delay after a rising edge until
*              the same delay after the next one (the whole 166.7 ps period less the delay spread).
*   clk-to-q (clk pin 50 % to q 50 %), ps:   tt     ss     ff
*     +-50 mV  q rise                        25.4   32.9   20.5
*              q fall                        31.1   40.8   25.1
*     +-2 mV   q rise                        30.7   40.0   24.5
*              q fall                        36.7   48.4   29.4
*     Target ~40 ps at tt: met (36.7 ps worst, at 2 mV). ss is 48 ps at 2 mV, 41 ps at 50 mV.
*   Decisions: +-2 mV (alternating and repeated) and +-50 mV: 20 of 20 right at tt, ss and ff.
*   Energy per decision, cell supply (includes the internal clock inverter, not the clk pin charge
*     from the clock driver, ~0.29 fJ at tt), fJ:               tt     ss     ff
*     +-50 mV alternating                                        4.7    4.0    5.8
*     +-2 mV alternating                                         5.1    4.5    6.3
*     +-50 mV repeated (q holds)                                 4.5    3.9    5.6
*   Trim: trip point (inp - inn where q flips; binary search, 0.31 mV resolution; a rerun of the
*     same deck moved single codes by one search step), no mismatch, mV:
*     code        0      7      8     15     16     23     24     31
*     tt       +46.4  +25.5  +22.7   +2.7   +0.2  -20.2  -23.0  -43.6
*     ss       +42.0  +23.3  +20.8   +2.7   +0.2  -18.3  -20.5  -39.2
*     ff       +58.0  +32.0  +28.6   +3.3   +0.2  -24.8  -28.6  -53.9
*     Step (mean over the range): 2.9 mV at tt (2.5 to 2.8 across the carries 7/8, 15/16, 23/24),
*     2.6 mV at ss, 3.6 mV at ff. Range -43.6..+46.4 mV at tt, -39.2..+42.0 at ss, -53.9..+58.0
*     at ff. Monotonic at the codes simulated; the other 24 codes were not simulated.
*   Kickback, peak excursion of the inputs during a decision (code 16):
*     2.7 kohm source with 1.5 fF, static +10 mV:  tt          ss          ff
*       differential (mV)                          +8.0/-3.2   +5.9/-2.6   +9.9/-3.9
*       common mode (mV, around 0.21 V)            +51/-85     +42/-65     +64/-109
*       settled at the next decision (differential within 0.03 mV, common mode within 0.6 mV)
*     rx_amp itself driving two rx_sa (even and odd clock) and 0.8 fF per output, against a second
*     rx_amp with fixed loads (2 x 1.5 fF + 0.8 fF per output):
*       differential (mV)                          +8.2/-3.8   +5.7/-2.2   +10.8/-5.0
*       common mode (mV)                           +39/-22     +34/-14     +43/-32
*       at the next sampling edge, differential    0.007       -0.06       0.010
*       tt, half a UI after an edge (where the data edges lie at lock): -1.2 mV diff, +1.4 mV cm.
*   Reset: dp, dn, lp, ln are within 3 mV of VSS before the next rising edge at ss (the previous
*     decision leaves dp - dn at most 1.5 mV).
*   Start state: at the DC point (clk low) the SR latch can sit at its metastable point (q = qb
*     ~0.33 V at tt; the cell then draws ~56 uA) until the first decision. A deck that
*     needs q defined from t = 0 can put .ic on the q/qb port nets; no internal node needs one.
*
* Sizes (target -> equation -> choice):
*   N1, N2 input pair: raw offset sigma 8..10 mV with sigvt1 = 30 mV a fin -> pair alone
*     30 mV * sqrt(2/n); n = 24 -> 8.7 mV; gate charge ~1.5 fF per input (1.42 fF at tt) ->
*     pmos_lvt nfin = 24.
*   N3, N4 cross-coupled PMOS: their Vt offset refers to the input with a factor 0.40 (scratch run
*     on a variant with these core sizes, one fin a trim code and lvt logic: a 30 mV DELVTRAND on
*     N3 moved the trip point by 12.0 mV; 0.38 at 8 fins) -> 0.40 * 30 mV * sqrt(2/12) = 4.9 mV
*     -> pmos_lvt nfin = 12 (4 fins, with a 20-fin pair: 0.3 * 30 * sqrt(2/4) = 6.4 mV).
*   N5, N6 cross-coupled NMOS: factor 0.15 (same run) -> 0.15 * 30 mV * sqrt(2/4) = 3.2 mV ->
*     nmos_lvt nfin = 4. Reset NMOS N7 and N9: no change at 1 mV resolution for a 10 mV shift;
*     the tail is common to both sides.
*   Estimated raw input-referred offset sigma: sqrt(8.7^2 + 4.9^2 + 3.2^2) = 10.4 mV (from these
*     sensitivities, not from a mismatch run). The tt trim range covers -4.2 to +4.5 sigma.
*   Nt tail: q within 40 ps at tt -> pmos_lvt nfin = 16 (8 or 12 fins did not lower the latch
*     offset factors at the 1 mV resolution of those scratch runs, and were slower).
*   N7..N10 reset: dp/dn (the largest nodes) back to VSS within the 83 ps reset half period at ss
*     -> nmos_lvt nfin = 2 (within 3 mV at ss).
*   Nci clock inverter: ckb falls ~4 ps after clk at tt (scratch run), clk load <= 1.5 fF ->
*     6n / 4p lvt (the falling ckb starts evaluation, so the NMOS is the larger).
*   Trim varactors: step ~2..3 mV and range ~+-40 mV; the trip shift is ~(Id/gm) * dC/C. One fin
*     of imbalance a code (earlier, smaller core) gave 2.3 mV a code and -35..+38 mV; two fins a
*     code gives 2.9 mV and -44..+46 mV at tt -> 2^k fins on each side for bit k.
*   Output buffers and NAND latch: slvt (2.5 ps faster than lvt in a scratch run); buffers 3n/2p
*     (the falling lpb/lnb starts the latch), NAND devices 3 fins.
*
* Not done: no mismatch (DELVTRAND) run (the sampler_mc bench is to come); no noise analysis; no
* metastability or BER figure beyond the +-2 mV test; 24 of the 32 trim codes not simulated; clk
* duty cycle 50 % only; no layout.
*
.subckt rx_sa inp inn clk trim0 trim1 trim2 trim3 trim4 q qb VDD VSS
* clock inverter: ckb low = evaluate (the cell decides on clk rising)
Nci_p ckb clk VDD VDD pmos_lvt nfin=4 l=21n
Nci_n ckb clk VSS VSS nmos_lvt nfin=6 l=21n
* StrongARM core
Nt tail ckb VDD VDD pmos_lvt nfin=16 l=21n
N1 dp inp tail VDD pmos_lvt nfin=24 l=21n
N2 dn inn tail VDD pmos_lvt nfin=24 l=21n
N3 lp ln dp VDD pmos_lvt nfin=12 l=21n
N4 ln lp dn VDD pmos_lvt nfin=12 l=21n
N5 lp ln VSS VSS nmos_lvt nfin=4 l=21n
N6 ln lp VSS VSS nmos_lvt nfin=4 l=21n
N7 dp ckb VSS VSS nmos_lvt nfin=2 l=21n
N8 dn ckb VSS VSS nmos_lvt nfin=2 l=21n
N9 lp ckb VSS VSS nmos_lvt nfin=2 l=21n
N10 ln ckb VSS VSS nmos_lvt nfin=2 l=21n
* trim DAC: NMOS varactors (drain = source = integration node) on dp and dn, gates driven by
* matched local inverters; bit k: 2^k fins on dp (gate bb_k = trim_k), 2^k fins on dn (gate nb_k)
Ni0a_p nb0 trim0 VDD VDD pmos_lvt nfin=1 l=21n
Ni0a_n nb0 trim0 VSS VSS nmos_lvt nfin=1 l=21n
Ni0b_p bb0 nb0 VDD VDD pmos_lvt nfin=1 l=21n
Ni0b_n bb0 nb0 VSS VSS nmos_lvt nfin=1 l=21n
Nvp0 dp bb0 dp VSS nmos_lvt nfin=1 l=21n
Nvn0 dn nb0 dn VSS nmos_lvt nfin=1 l=21n
Ni1a_p nb1 trim1 VDD VDD pmos_lvt nfin=1 l=21n
Ni1a_n nb1 trim1 VSS VSS nmos_lvt nfin=1 l=21n
Ni1b_p bb1 nb1 VDD VDD pmos_lvt nfin=1 l=21n
Ni1b_n bb1 nb1 VSS VSS nmos_lvt nfin=1 l=21n
Nvp1 dp bb1 dp VSS nmos_lvt nfin=2 l=21n
Nvn1 dn nb1 dn VSS nmos_lvt nfin=2 l=21n
Ni2a_p nb2 trim2 VDD VDD pmos_lvt nfin=2 l=21n
Ni2a_n nb2 trim2 VSS VSS nmos_lvt nfin=2 l=21n
Ni2b_p bb2 nb2 VDD VDD pmos_lvt nfin=2 l=21n
Ni2b_n bb2 nb2 VSS VSS nmos_lvt nfin=2 l=21n
Nvp2 dp bb2 dp VSS nmos_lvt nfin=4 l=21n
Nvn2 dn nb2 dn VSS nmos_lvt nfin=4 l=21n
Ni3a_p nb3 trim3 VDD VDD pmos_lvt nfin=4 l=21n
Ni3a_n nb3 trim3 VSS VSS nmos_lvt nfin=4 l=21n
Ni3b_p bb3 nb3 VDD VDD pmos_lvt nfin=4 l=21n
Ni3b_n bb3 nb3 VSS VSS nmos_lvt nfin=4 l=21n
Nvp3 dp bb3 dp VSS nmos_lvt nfin=8 l=21n
Nvn3 dn nb3 dn VSS nmos_lvt nfin=8 l=21n
Ni4a_p nb4 trim4 VDD VDD pmos_lvt nfin=8 l=21n
Ni4a_n nb4 trim4 VSS VSS nmos_lvt nfin=8 l=21n
Ni4b_p bb4 nb4 VDD VDD pmos_lvt nfin=8 l=21n
Ni4b_n bb4 nb4 VSS VSS nmos_lvt nfin=8 l=21n
Nvp4 dp bb4 dp VSS nmos_lvt nfin=16 l=21n
Nvn4 dn nb4 dn VSS nmos_lvt nfin=16 l=21n
* fixed one-fin varactor on dn (on): centres the code at 16
Nti_p tie1 VSS VDD VDD pmos_lvt nfin=1 l=21n
Nti_n tie1 VSS VSS VSS nmos_lvt nfin=1 l=21n
Nvfix dn tie1 dn VSS nmos_lvt nfin=1 l=21n
Nvfixd dp VSS dp VSS nmos_lvt nfin=1 l=21n
* output buffers (state-independent load on lp/ln)
Nbp_p lpb lp VDD VDD pmos_slvt nfin=2 l=21n
Nbp_n lpb lp VSS VSS nmos_slvt nfin=3 l=21n
Nbn_p lnb ln VDD VDD pmos_slvt nfin=2 l=21n
Nbn_n lnb ln VSS VSS nmos_slvt nfin=3 l=21n
* NAND SR latch: q = NAND(lnb, qb), qb = NAND(lpb, q)
Nla_p1 q  lnb VDD VDD pmos_slvt nfin=3 l=21n
Nla_p2 q  qb  VDD VDD pmos_slvt nfin=3 l=21n
Nla_n1 q  lnb xa  VSS nmos_slvt nfin=3 l=21n
Nla_n2 xa qb  VSS VSS nmos_slvt nfin=3 l=21n
Nlb_p1 qb lpb VDD VDD pmos_slvt nfin=3 l=21n
Nlb_p2 qb q   VDD VDD pmos_slvt nfin=3 l=21n
Nlb_n1 qb lpb xb  VSS nmos_slvt nfin=3 l=21n
Nlb_n2 xb q   VSS VSS nmos_slvt nfin=3 l=21n
* dummy load on qb matching q's rx_dmx4 input
Cd_qb qb VSS {0.11f*cscale}
* estimated wire loads
Cw_ckb ckb VSS {0.15f*cscale*wirescale}
Cw_tail tail VSS {0.15f*cscale*wirescale}
Cw_dp dp VSS {0.15f*cscale*wirescale}
Cw_dn dn VSS {0.15f*cscale*wirescale}
Cw_lp lp VSS {0.15f*cscale*wirescale}
Cw_ln ln VSS {0.15f*cscale*wirescale}
Cw_lpb lpb VSS {0.15f*cscale*wirescale}
Cw_lnb lnb VSS {0.15f*cscale*wirescale}
Cw_xa xa VSS {0.15f*cscale*wirescale}
Cw_xb xb VSS {0.15f*cscale*wirescale}
Cw_q q VSS {0.15f*cscale*wirescale}
Cw_qb qb VSS {0.15f*cscale*wirescale}
Cw_nb0 nb0 VSS {0.15f*cscale*wirescale}
Cw_bb0 bb0 VSS {0.15f*cscale*wirescale}
Cw_nb1 nb1 VSS {0.15f*cscale*wirescale}
Cw_bb1 bb1 VSS {0.15f*cscale*wirescale}
Cw_nb2 nb2 VSS {0.15f*cscale*wirescale}
Cw_bb2 bb2 VSS {0.15f*cscale*wirescale}
Cw_nb3 nb3 VSS {0.15f*cscale*wirescale}
Cw_bb3 bb3 VSS {0.15f*cscale*wirescale}
Cw_nb4 nb4 VSS {0.15f*cscale*wirescale}
Cw_bb4 bb4 VSS {0.15f*cscale*wirescale}
Cw_tie1 tie1 VSS {0.15f*cscale*wirescale}
.ends rx_sa

