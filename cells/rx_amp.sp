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
* Interface (designed for):
*   in, vref : 0..0.23 V pad signal, vref ~ VDD*0.115/0.7; gate inputs only (no DC current).
*   outp/outn: common mode 0.20 V nominal (contract 0.12 to 0.30 V); load 2.0 fF per output
*              (two StrongARM inputs + slicer input + wire), plus the 0.15 fF wire load below.
*              The finished rx_sa takes up to 1.42 fF per input at tt (1.77 fF at ff) while it
*              evaluates, so the real load in the lane is about 3.8 fF per output at tt: the
*              bandwidth figures below (simulated with 2.0 fF) are optimistic by up to about 1.6x
*              and were not rerun at the real load; the lane's eye is measured with it.
*   Small-signal differential gain (outp-outn)/(in-vref): 1.5 to 3 at every corner (2.5 at tt).
*   -3 dB bandwidth >= 8 GHz with its load (about 24 GHz at ss: the extra margin keeps the output
*   resistance low, 2.7 kohm, so the samplers' kickback settles with tau ~ 6 ps).
*
* Sizes (target -> equation -> margin -> choice):
*   N1, N2 input pair: gain 2.5 at tt with Vocm = 0.2 V -> gain ~ (gm/Id)*Vocm needs gm/Id ~ 12.5/V
*     -> pmos_lvt at 75 uA per side, ~2.9 uA/fin (Vsg ~ 0.33 V), gain 1.88 at ss still > 1.5,
*     2.81 at ff still < 3 -> nfin = 26 each (lvt: slvt lowers the tail and drives the in-device
*     into triode when in = 0 V; rvt raises the tail into the tail source's headroom).
*   RLp, RLn: Vocm = 0.20 V -> RL = 0.2 V / 75 uA = 2.7 kohm -> f3dB = 1/(2 pi RL C), C ~ 2.35 fF
*     -> ~25 GHz, 3x margin over 8 GHz at ss (RL and C both +20%) -> RL = 2.7k*rscale.
*   Nt tail: Itail = 150 uA at tt -> 12:1 mirror of 12.4 uA at ~3.1 uA/fin (Vdsat ~ 0.1 V; its
*     Vsd is 0.7 - 0.115 - 0.33 ~ 0.25 V at tt, 0.23 V at ss) -> pmos_lvt nfin = 48.
*   Nb bias diode: same fin current density as Nt -> 12.4 uA / 3.1 uA/fin -> nfin = 4.
*   Rb: Iref = (VDD - Vsg(Nb)) / Rb = (0.70 - 0.36) / 27k = 12.4 uA -> Rb = 27k*rscale.
*   Current budget: aim < 300 uA from 0.7 V -> 150 uA tail + 12 uA bias -> 167 uA measured at tt.
*
* Measured in a scratch bench (pre-layout, schematic, ngspice, ASAP7 7nm_TT/SS/FF cards):
*   source: PRBS7 (78-bit window) at 12 Gb/s, 20 ps edges, behind 50 ohm into the 50 ohm pad
*   termination with an RC channel approximation of tau = 25 ohm x 1.4 pF = 35 ps; high level
*   0.23 V * VDD/0.7; vref from a 6.09k/1.20k divider (1 kohm Thevenin) with 1 pF; 2.0 fF per
*   output plus one dqs_buf (slicer) input on the outputs. AC: pad with 160 fF and 25 ohm source.
*                       tt        ss        ff
*   gain (diff)         2.52      1.88      2.81
*   f3dB (GHz)          28.3      24.4      36.0
*   output CM (V)       0.208     0.202     0.222   (0.193..0.233 over the PRBS run, all corners)
*   supply current (uA) 167       136       223     (bias branch included)
*   eye at outp-outn, best phase, zero threshold:
*     inner height (mV) 367       264       424
*     +/- at centre (mV)+198/-169 +147/-118 +231/-193  (contract: at least +-100 mV at ss)
*     width (UI)        0.96      0.95      0.96
*   input eye (pad-vref) height 174/166/183 mV; output CM 0.20 V; outp > outn for in > vref.
*   strobe (6 GHz 1010) out: -173..+204 mV (tt), -120..+151 mV (ss), -196..+237 mV (ff);
*     zero-crossing duty 50.04 / 50.18 / 50.02 %.
*   input capacitance at 1 GHz: in 1.15 / 1.01 / 1.32 fF; vref 1.15 / 1.01 / 1.32 fF.
*   The transfer is mildly compressive for in below vref (the in-device's Vsd shrinks when
*   in -> 0 V), so the eye is offset by about +15 mV; its zero crossing stays at in = vref.
*
.subckt rx_amp in vref outp outn VDD VSS
* bias: diode-connected PMOS and resistor
Nb  pb pb VDD VDD pmos_lvt nfin=4 l=21n
Rb  pb VSS {27k*rscale}
* tail current source (12:1 mirror)
Nt  tail pb VDD VDD pmos_lvt nfin=48 l=21n
* input pair: in -> outn, vref -> outp
N1  outn in   tail VDD pmos_lvt nfin=26 l=21n
N2  outp vref tail VDD pmos_lvt nfin=26 l=21n
* load resistors to VSS
RLn outn VSS {2.7k*rscale}
RLp outp VSS {2.7k*rscale}
* estimated wire loads
Cw_pb   pb   VSS {0.15f*cscale*wirescale}
Cw_tail tail VSS {0.15f*cscale*wirescale}
Cw_outp outp VSS {0.15f*cscale*wirescale}
Cw_outn outn VSS {0.15f*cscale*wirescale}
.ends rx_amp
