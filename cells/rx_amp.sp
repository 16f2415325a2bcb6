* rx_amp: receive front end of the DQ bit (and, as a second instance, of the strobe DQS).
*
* Function: single-ended pad signal `in` (50 ohm terminated, 0 to about 0.23 V at tt, scaling
* with VDD) against the bench reference `vref` (about 0.115 V at tt, about 1 kohm source with
* 1 pF decoupling) to a differential output outp/outn for the two StrongARM samplers and the
* DQ slicer (dqs_buf). outp > outn when in > vref. outp - outn is "the eye at the sampler input".
*
* Topology: one resistive-load stage, as the first (bandwidth) stage of the two-stage DQS
* amplifier in "Design of High-Density Power-Efficient Transceiver for Next-Generation HBM",
* Section 4.4 (Fig. 4.13); the high-gain active-load stage is left to dqs_buf.
*   - PMOS-input differential pair N1 (gate in, drain outn) / N2 (gate vref, drain outp): the
*     input common mode (0 to 0.23 V) is far below an NMOS threshold.
*   - Load resistors RLp/RLn to VSS.
*   - Tail current source Nt, a PMOS mirror (12:1) from the diode-connected Nb and the resistor
*     Rb to VSS. Itail = 12 * (VDD - Vsg(Nb)) / Rb. Rb and RL both carry rscale, so the output
*     common mode Vocm = (Itail/2) * RL = 6 * (RL/Rb) * (VDD - Vsg(Nb)) does not move with rscale.
*   - No ideal source; every local net carries its estimated wire load.
*
* Offset, and how the sampler trim sees it: the logic's trim search runs with in shorted to vref,
* so each sampler's trim takes this amplifier's offset times its gain plus the sampler's own
* offset. The amplifier is sized so that this sum stays within the trim range for 4 sigma at
* every corner (budget below); there is no trim of its own. On the strobe the same offset moves
* the strobe's zero crossings (duty error, below).
*
* Interface (designed for):
*   in, vref : 0..0.23 V pad signal, vref ~ VDD*0.115/0.7; gate inputs only (no DC current).
*   outp/outn: common mode 0.20 V nominal (contract 0.12 to 0.30 V). Load: the DQ amplifier
*              drives two rx_sa and the slicer dqs_buf, about 3.8 fF an output at tt (rx_sa takes
*              up to 1.42 fF an input while it evaluates, 1.77 fF at ff; the slicer 0.8 fF), not
*              the 2.0 fF this header first assumed. The strobe's rx_amp is to get the same load
*              (dummies). Figures below are at the real load unless stated.
*   Small-signal differential gain (outp-outn)/(in-vref): 1.5 to 3 at every corner (2.5 at tt).
*   Measured in a sign-off run, at each corner and with its run: docs/datasheet.md (per-block
*   characterisation; `make datasheet` writes it from the run's own figures).
*     Its gain, offset sigma estimate, vref and settled output levels in the lane's load are
*     read there from the lane's characterisation (catrak.characterise).
*   -3 dB bandwidth >= 8 GHz with its real load.
*
* Sizes (target -> equation -> margin -> choice). The first cut (pair 26 fins, RL 2.7 kohm,
* 167 uA) had 8.76 mV offset sigma at its input, 21.3 / 16.1 / 23.6 mV at its output (tt / ss /
* ff, fixed-seed run below): with the sampler's own 10.7 mV, the trim range covered only about
* 1.8 sigma (notes/rx_sa-trim-range.md). Every device and resistor was then scaled by 8 (fins x8,
* resistors /8): the same current density, so the same voltages, gm/Id, gain and common mode,
* and the pair's threshold mismatch falls by sqrt(8).
*   N1, N2 input pair: gain 2.5 at tt with Vocm = 0.2 V -> gain ~ (gm/Id)*Vocm needs gm/Id ~ 12.5/V
*     -> pmos_lvt at ~2.9 uA/fin (Vsg ~ 0.33 V; lvt: slvt lowers the tail and drives the in-device
*     into triode when in = 0 V; rvt raises the tail into the tail source's headroom); offset
*     sigma at the input 30 mV*sqrt(2/n) <= ~3 mV, so that amp offset * gain and the sampler's own
*     offset stay within the trim range for 4 sigma at every corner -> n = 208 each (x8 the 26 of
*     the first cut: 2.94 mV by the equation, 3.08 mV from the fixed-seed run).
*   RLp, RLn: Vocm = 0.20 V at 600 uA per side -> RL = 0.2 V / 600 uA ~ 337.5 ohm -> RL*rscale.
*     The low output resistance also shortens the samplers' kickback (RL*C about 2 ps at tt).
*   Nt tail: Itail = 1.2 mA at tt -> 12:1 mirror at ~3.1 uA/fin (Vsd 0.25 V at tt, 0.23 V at ss)
*     -> pmos_lvt nfin = 384. Nb bias diode: same fin current density -> nfin = 32.
*   Rb: Iref = (VDD - Vsg(Nb)) / Rb = (0.70 - 0.36) / 3.375k ~ 100 uA -> Rb = 3.375k*rscale.
*   Current: 1338 uA at tt (bias branch included), 1085 / 1787 uA at ss / ff: about
*     78 fJ a bit at 12 Gb/s at tt (first cut 167 uA, 10 fJ a bit; the lane's energy row allows
*     0.7 pJ/b, and the lane measured 0.24 pJ/b with the first cut).
*
* Measured (pre-layout, schematic, ngspice, ASAP7 7nm_TT/SS/FF cards):
*   bench/tb_rx_amp.sp (pad through 25 ohm*rscale with 160 fF*cscale; vref from the lane's divider;
*   real load = two rx_sa, one evaluating and one in reset, plus dqs_buf):
*                                         tt        ss        ff
*   f3dB, real load (GHz)                 32.5      24.3      45.6
*   output CM (V)                         0.207     0.202     0.222
*   in pin capacitance, 1 GHz (fF)        9.1      8.0      10.4
*   supply current (uA)                   1338      1085      1787
*   (At ff the evaluating sampler's DC point came out at its latch's metastable point, lp = ln =
*   0.37 V, not the settled state: its load there is not the largest one. The first cut, same
*   bench: f3dB at the real load 15.7 / 14.0 / 18.5 GHz, at 2.0 fF 21.1 / 15.3 / 32.5 GHz: its
*   earlier figures, 28.3 / 24.4 / 36.0 GHz with 2.0 fF from a scratch bench, were optimistic.
*   The scaled design's bandwidth at ss is set mostly by the pad's own pole, 25 ohm * 160 fF,
*   +20 % each.)
*   Offset, fixed-seed mismatch run (python3 -m catrak.sampler_mc --amp --corner X: DELVTRAND of
*   every device from a Gaussian of sigma sigvt1/sqrt(nfin), sigvt1 = 30 mV, 200 seeds; in = vref;
*   gain of each sample from in = vref +- 2 mV; not part of the sign-off run, whose
*   characterisation estimates the sigmas from one device's threshold shift: docs/datasheet.md):
*                                         tt        ss        ff
*   offset sigma at the input (mV)        3.08      3.08      3.08
*   offset sigma at the output (mV)       7.72      5.77      8.58
*   largest |output offset| (mV)          19.9      14.7      22.1
*   Trim budget at the sampler input (rx_sa's raw offset sigma from sampler_mc, 32 seeds; trim
*   range from its nominal trip table, the nearer end):
*     total sigma = sqrt(amp out^2 + sampler^2): 13.2 / 12.5 / 13.7 mV; trim range
*     59.4 / 52.5 / 71.9 mV: 4.48 / 4.19 / 5.24 sigma (tt / ss / ff).
*   Strobe: in the lane at tt (first cut, from the lane's waveforms) soutp - soutn swings
*   -217..+263 mV with zero-crossing slopes of 10.1 mV/ps (rising) and 11.0 mV/ps (falling);
*   a scratch deck with the scaled cell (6 GHz 1010 through an RC channel approximation, tau 35
*   ps, into two clocked rx_sa and dqs_buf, tt) gave -176..+209 mV and a zero-crossing duty of
*   49.69 %; its slope measurement failed (not measured).
*   An output offset of x mV moves the rising and the falling zero crossings by x/slope in opposite
*   directions, so the strobe's high time changes by twice that. Per sigma of output offset (7.7 mV
*   at tt, 5.8 mV at ss) that is about 0.75 ps an edge at tt; at ss, with the slope implied by
*   the first cut's estimate of about 3 ps an edge for 15.6 mV (5.2 mV/ps), about 1.1 ps an edge
*   (2.2 ps of high time, 0.027 UI): 3 sigma about 3.3 ps an edge. Whether that needs a trim is the
*   model's timing budget (its duty-error term); no strobe trim exists.
*   The lane's eye is measured by the lane bench (catrak/lane.py) with this cell; the first cut's
*   scratch PRBS eye figures are not repeated here.
*   The transfer is mildly compressive for in below vref (the in-device's Vsd shrinks when
*   in -> 0 V), so the eye is offset by about +15 mV; its zero crossing stays at in = vref (first
*   cut; the scaling keeps every voltage).
*
* Not done: no noise analysis; eye and input offset figures of the strobe instance are the same
* cell's (its own load in the lane is set by the lane); no layout.
*
.subckt rx_amp in vref outp outn VDD VSS
* bias: diode-connected PMOS and resistor
Nb  pb pb VDD VDD pmos_lvt nfin=32 l=21n
Rb  pb VSS {3.375k*rscale}
* tail current source (12:1 mirror)
Nt  tail pb VDD VDD pmos_lvt nfin=384 l=21n
* input pair: in -> outn, vref -> outp
N1  outn in   tail VDD pmos_lvt nfin=208 l=21n
N2  outp vref tail VDD pmos_lvt nfin=208 l=21n
* load resistors to VSS
RLn outn VSS {337.5*rscale}
RLp outp VSS {337.5*rscale}
* estimated wire loads
Cw_pb   pb   VSS {0.15f*cscale*wirescale}
Cw_tail tail VSS {0.15f*cscale*wirescale}
Cw_outp outp VSS {0.15f*cscale*wirescale}
Cw_outn outn VSS {0.15f*cscale*wirescale}
.ends rx_amp
