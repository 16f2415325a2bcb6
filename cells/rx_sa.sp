* rx_sa: data sampler of the DQ bit (two instances: even on cki, odd on ckib). A PMOS-input
* StrongARM latch with a 5-bit trim DAC on its integration nodes, and an SR latch that holds the
* decision for the whole clock period.
*
* Function: on each RISING edge of clk, q = 1 if inp - inn is above the trip point (about 0 mV
* near code 16: the trim table below), qb = not q; q and qb hold until the next rising edge. The
* StrongARM evaluates while its internal clock ckb is low, so clk is inverted inside the cell
* (Nci); it resets while clk is low.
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
*   - Trim DAC (offset binary, code = trim4..trim0): slvt NMOS varactors (drain = source = dp or
*     dn, gate switched). Bit k: 2^(k+1) fins on dp with gate bb_k = trim_k (two local inverters)
*     and 2^(k+1) fins on dn with gate nb_k = not trim_k (one local inverter), so the on-fins on
*     the two nodes differ by 4*(code - 16) and their total is constant. Fixed varactors (one fin
*     on, gate tie1 = VDD from a tie inverter, and one off, gate VSS, on each node) add two on-fins
*     to dp at every code: half a code, which centres the code range on zero (without it the range
*     was +53.8/-50.0 mV at ss). More capacitance on dp slows dp, as a higher inp would: higher
*     code -> lower trip point.
*     Every varactor gate is driven by a local inverter sized to its load (2 varactor fins a
*     driver fin), so both sides see matched gate impedances whatever drives the trim pins (see
*     notes/rx_sa-trim-offset.md: with the code lines straight on the gates, a 1 kohm trim source
*     moved the code-16 trip point by +2.5 mV).
*   - No ideal source; every local net carries its estimated wire load; qb carries a 0.11 fF
*     dummy (ideal C) for q's rx_dmx4 input.
*
* Offset and trim, as simulated by the mismatch bench (python3 -m catrak.sampler_mc, under
* signoff the bench sampler_mc; fixture bench/sampler_mc.sp: inputs at zero difference from
* rx_amp's output resistance 337.5 ohm*rscale at 0.21 V with 3.6 fF*cscale more per input node,
* clk from a 4n/4p inverter, q loaded by a 1-fin inverter; 32 fixed seeds; DELVTRAND of each of
* the 61 devices from a Gaussian of sigma 30 mV/sqrt(nfin); trim found by the trim-search twin
* catrak/trimsearch.py, each step 64 decisions counted as 2 simulated decisions scaled to 64 (the
* transient is noiseless); trimmed offset = the trip point at the code found). Its figures at each
* corner (raw offset sigma, largest raw offset, worst and mean trimmed offset, the trim codes found
* and the trim fails), with the sign-off run that printed them: docs/datasheet.md (per-block
* characterisation, rx_sa).
*   The trimmed offset lies between 0 and one step above zero by the search's rule (it keeps the
*   highest code at which the sampler still decides mostly 0), plus the step's own mismatch.
*   The trim search runs with rx_amp's input shorted to vref: it sees rx_amp's offset times its
*   gain plus this offset. Budget, with rx_amp's output offset from its fixed-seed run (cells/
*   rx_amp.sp): total sigma 13.2 / 12.5 / 13.7 mV against the nearer end of the trim
*   range, 59.4 / 52.5 / 71.9 mV: 4.48 / 4.19 / 5.24 sigma (tt / ss / ff).
*
* Trim table (catrak.sampler_mc.trip_table: nominal devices, same fixture; trip point = inp - inn
* where q flips, by bisection over +-80 mV to 0.31 mV, a step stops early where two settled
* decisions alternate; near its trip point the sampler alternates 1010 over a window of about
* 0.5 mV, the memory of the previous decision):
*   the sign-off run's characterisation (catrak.characterise) runs this table and clk-to-q at
*   each corner: trip points and the larger of q rise and q fall in docs/datasheet.md.
*   In the run first recorded here: mean step 3.83 (3.75..4.38) / 3.39 (2.50..3.75) / 4.64
*   (4.38..5.00) mV at tt / ss / ff, monotonic at every code at each corner.
*   clk-to-q (clk pin 50 % to q 50 %, code 16, input alternating +-2 mV about its trip point;
*     same fixture), ps, tt / ss / ff, in that run:
*     q rise 34.8 / 45.2 / 28.1
*     q fall 40.8 / 53.1 / 32.5
*     The 2-fin trim unit added about 5 ps at tt against the first cut's 1-fin unit (30.3 / 36.4
*     ps in this fixture's first version, 2.7 kohm source).
*
* Kickback: in the lane (from the lane's waveforms, catrak/lane.py, first-cut rx_amp with its
* 2.7 kohm output resistance) the largest excursion of outp - outn within 25 ps after a sampling
* edge was about 47 mV (median) and 59 mV (worst) at tt, and up to 115 mV toward zero at ss,
* against 8 mV in bench/tb_rx_sa.sp. It is larger because it grows with the input difference:
* the bench held +10 mV, the lane's inputs sit at +-150..250 mV at the sampling edge. When the
* tail node rises at the start of evaluation it couples into the gate of the input device that
* conducts (the lower input, whose channel is inverted), not into the one that is nearly off, so
* the common-mode kick (50..85 mV in the bench) becomes a differential one toward zero. It is not
* the data moving: at edges where the next bit has the same sign the excursion toward zero was
* the same (median 46 mV of 12 edges). rx_amp's output resistance, now 337.5 ohm instead of
* 2.7 kohm (scaled for its offset), should shorten and lower the kick:
* a scratch deck (rx_amp driving two clocked rx_sa and dqs_buf, static pad at vref + 8 / 30 / 80
* mV, tt) gave outp - outn of 20 / 75 / 193 mV at the edge and a largest excursion within 25 ps of
* 3.1 / 4.8 / 11.2 mV.
* The lane's figure is to be read again with the scaled rx_amp (notes/rx_sa-kickback-lane.md).
*
* First-cut figures (bench/tb_rx_sa.sp, 1-fin lvt trim unit, 2.7 kohm source per input with
* 1.5 fF on each input node; not rerun with the present trim DAC or source, which change the
* internal node loads, not the input pair):
*   inp, inn : gate charge per volt on each input, from slow ramps between equal clock phases,
*              fF:                                    tt          ss          ff
*                reset phase, common-mode ramp     0.33/0.34   0.44/0.45   0.33/0.33
*                reset phase, differential ramp    0.81/0.39   0.79/0.53   0.85/0.36
*                evaluation (settled), cm ramp     1.37/1.42   1.16/1.20   1.72/1.77
*                evaluation (settled), diff ramp   1.29/1.40   1.09/1.17   1.60/1.75
*              (inp/inn; in reset the tail floats at the lower input + |Vtp|, hence the uneven
*              differential figures; in evaluation the pair is fully on.)
*   clk      : full swing, 6 GHz; decides on the rising edge. Load: the Nci inverter (6n + 4p fins);
*              charge into the pin per rising edge over VDD: 0.59 / 0.52 / 0.70 fF (tt / ss / ff).
*   trim0..4 : static CMOS levels, trim0 = LSB; each pin drives one local inverter (1 to 16 fins).
*   q, qb    : full swing, held by the SR latch from the clk-to-q delay after a rising edge until
*              the same delay after the next one (the whole 166.7 ps period less the delay spread).
*   Decisions: +-2 mV (alternating and repeated) and +-50 mV: 20 of 20 right at tt, ss and ff.
*   Energy per decision, cell supply (without the clk pin charge), fJ: 4.7 / 4.0 / 5.8 at +-50 mV
*     alternating, 5.1 / 4.5 / 6.3 at +-2 mV (tt / ss / ff).
*   Reset: dp, dn, lp, ln are within 3 mV of VSS before the next rising edge at ss.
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
*   Raw input-referred offset sigma: estimated sqrt(8.7^2 + 4.9^2 + 3.2^2) = 10.4 mV from these
*     sensitivities; the mismatch run (sampler_mc) gave 10.76 / 11.13 / 10.70 mV.
*   Nt tail: q within 40 ps at tt -> pmos_lvt nfin = 16 (8 or 12 fins did not lower the latch
*     offset factors at the 1 mV resolution of those scratch runs, and were slower).
*   N7..N10 reset: dp/dn (the largest nodes) back to VSS within the 83 ps reset half period at ss
*     -> nmos_lvt nfin = 2 (within 3 mV at ss, first cut).
*   Nci clock inverter: ckb falls ~4 ps after clk at tt (scratch run), clk load <= 1.5 fF ->
*     6n / 4p lvt (the falling ckb starts evaluation, so the NMOS is the larger).
*   Trim varactors: the range must take rx_amp's offset times its gain as well as this cell's
*     (4 sigma of the total at every corner) with a step well under the 12 mV limit. The trip
*     shift is ~(Id/gm) * dC/C, and every on-varactor adds to both nodes' C, so the range saturates
*     (notes/rx_sa-trim-range.md; scratch runs at tt, nominal): 1 lvt fin a unit -43.4..+46.3 mV,
*     2 lvt fins -54.4..+58.1, 2 slvt fins -57.5..+61.9 (slvt varactors stay on longer while dp
*     and dn rise), 3 slvt fins -58.8..+62.5 with 5 ps more clk-to-q -> 2 slvt fins a unit; the
*     rest of the budget is taken by rx_amp (scaled x8, cells/rx_amp.sp).
*   Output buffers and NAND latch: slvt (2.5 ps faster than lvt in a scratch run); buffers 3n/2p
*     (the falling lpb/lnb starts the latch), NAND devices 3 fins.
*
* Not done: no noise analysis (the mismatch and trim runs are noiseless transients); no
* metastability or BER figure; clk duty cycle 50 % only; bench/tb_rx_sa.sp not rerun since the
* trim DAC changed; no layout.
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
* trim DAC: slvt NMOS varactors (drain = source = integration node) on dp and dn, gates driven by
* matched local inverters; bit k: 2^(k+1) fins on dp (gate bb_k = trim_k) and on dn (gate nb_k)
Ni0a_p nb0 trim0 VDD VDD pmos_lvt nfin=1 l=21n
Ni0a_n nb0 trim0 VSS VSS nmos_lvt nfin=1 l=21n
Ni0b_p bb0 nb0 VDD VDD pmos_lvt nfin=1 l=21n
Ni0b_n bb0 nb0 VSS VSS nmos_lvt nfin=1 l=21n
Nvp0 dp bb0 dp VSS nmos_slvt nfin=2 l=21n
Nvn0 dn nb0 dn VSS nmos_slvt nfin=2 l=21n
Ni1a_p nb1 trim1 VDD VDD pmos_lvt nfin=2 l=21n
Ni1a_n nb1 trim1 VSS VSS nmos_lvt nfin=2 l=21n
Ni1b_p bb1 nb1 VDD VDD pmos_lvt nfin=2 l=21n
Ni1b_n bb1 nb1 VSS VSS nmos_lvt nfin=2 l=21n
Nvp1 dp bb1 dp VSS nmos_slvt nfin=4 l=21n
Nvn1 dn nb1 dn VSS nmos_slvt nfin=4 l=21n
Ni2a_p nb2 trim2 VDD VDD pmos_lvt nfin=4 l=21n
Ni2a_n nb2 trim2 VSS VSS nmos_lvt nfin=4 l=21n
Ni2b_p bb2 nb2 VDD VDD pmos_lvt nfin=4 l=21n
Ni2b_n bb2 nb2 VSS VSS nmos_lvt nfin=4 l=21n
Nvp2 dp bb2 dp VSS nmos_slvt nfin=8 l=21n
Nvn2 dn nb2 dn VSS nmos_slvt nfin=8 l=21n
Ni3a_p nb3 trim3 VDD VDD pmos_lvt nfin=8 l=21n
Ni3a_n nb3 trim3 VSS VSS nmos_lvt nfin=8 l=21n
Ni3b_p bb3 nb3 VDD VDD pmos_lvt nfin=8 l=21n
Ni3b_n bb3 nb3 VSS VSS nmos_lvt nfin=8 l=21n
Nvp3 dp bb3 dp VSS nmos_slvt nfin=16 l=21n
Nvn3 dn nb3 dn VSS nmos_slvt nfin=16 l=21n
Ni4a_p nb4 trim4 VDD VDD pmos_lvt nfin=16 l=21n
Ni4a_n nb4 trim4 VSS VSS nmos_lvt nfin=16 l=21n
Ni4b_p bb4 nb4 VDD VDD pmos_lvt nfin=16 l=21n
Ni4b_n bb4 nb4 VSS VSS nmos_lvt nfin=16 l=21n
Nvp4 dp bb4 dp VSS nmos_slvt nfin=32 l=21n
Nvn4 dn nb4 dn VSS nmos_slvt nfin=32 l=21n
* fixed varactors, one fin on (gate tie1) and one off (gate VSS) on each node: with the 30 fins of
* bits 0..3 on dn and the 32 of bit 4 on dp at code 16, dp has two on-fins more (half a code):
* the code range is centred on zero instead of code 16
Nti_p tie1 VSS VDD VDD pmos_lvt nfin=1 l=21n
Nti_n tie1 VSS VSS VSS nmos_lvt nfin=1 l=21n
Nvfn dn tie1 dn VSS nmos_slvt nfin=1 l=21n
Nvfp dp tie1 dp VSS nmos_slvt nfin=1 l=21n
Nvfdn dn VSS dn VSS nmos_slvt nfin=1 l=21n
Nvfdp dp VSS dp VSS nmos_slvt nfin=1 l=21n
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

