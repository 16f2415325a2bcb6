* dqs_buf: rx_amp's differential output to a full-swing CMOS signal. One instance makes the
* 6 GHz strobe clock for rx_dline; a second instance is the DQ slicer in front of rx_pcpd.
* clk is high when inp > inn.
*
* Topology: the active-load (high-gain) stage of the two-stage DQS amplifier in "Design of
* High-Density Power-Efficient Transceiver for Next-Generation HBM", Section 4.4 (Fig. 4.13),
* doubled so that both edges are symmetric, then inverters:
*   - Stage A and stage B: each a PMOS-input differential pair (input common mode 0.12 to 0.30 V
*     is below an NMOS threshold) with an NMOS current-mirror load. A's output `a` rises when
*     inp > inn, B (inputs swapped) gives `ab`, which rises when inn > inp. A single mirror
*     stage turns off its mirror slowly, so its rising edge lags its falling edge (a lone stage
*     gave 45 % duty at tt, 42 % at ss).
*   - First inverters a -> xa, ab -> xb, and a weak cross-coupled inverter pair between xa and
*     xb: each edge of xa is pulled by the opposite-sense edge of xb, so the slow edge of one
*     stage is averaged with the fast edge of the other, and an inverter threshold that is not
*     at the mirror's balance voltage shifts A and B in opposite directions and cancels.
*   - Output inverters xa -> clk and xb -> ck2 (ck2 is internal, loaded by Cd like clk), with a
*     second weak cross-coupled pair between clk and ck2.
*   - Both tails are mirrored from one diode-connected PMOS Nb and resistor Rb (no ideal source).
*   The cross-coupled pairs give a small symmetric hysteresis (about +-6 mV input-referred at
*   tt, +-9 mV at ss, measured in a DC up/down sweep), which adds equally to both edges.
*
* Interface (designed for):
*   inp/inn: from rx_amp outp/outn, common mode 0.12 to 0.30 V, +-100 to +-250 mV differential
*            at 6 GHz (strobe) or 12 Gb/s NRZ (slicer); gate inputs, about 0.8 fF each at tt.
*   clk:     full-swing CMOS, load about 1.5 fF plus wire (benched with 1.5 fF + 0.5 fF).
*
* Sizes (target -> equation -> margin -> choice):
*   N1A/N2A/N1B/N2B pairs: tail must stay out of triode at input CM 0.30 V at ss (VDD 0.665 V):
*     Vtail = CM + Vsg -> lowest-Vt device, Vsg ~ 0.30 V at ~6.7 uA/fin -> Vsd(tail) estimated
*     ~0.07 V there (it still switches full swing, stand-alone bench below), measured 0.17 V (tt)
*     and 0.16 V (ss) at CM 0.2 V; input load kept below ~1 fF per input inside rx_amp's 2 fF
*     budget -> pmos_slvt nfin = 6 each (0.79 fF per input at tt).
*   NtA/NtB tails: 80 uA each for ~3 ps of slewing on `a` (C ~ 0.8 fF, 0.3 V) -> 8:1 from Nb at
*     5 uA/fin -> pmos_lvt nfin = 16 each.
*   Nb/Rb bias: Iref = (VDD - Vsg(Nb))/Rb = (0.70 - 0.35)/35k = 10 uA -> Nb pmos_lvt nfin = 2,
*     Rb = 35k*rscale.
*   N3/N4 mirrors: balance voltage Vgs(40 uA) near the first inverter's threshold (~0.34 V)
*     -> nmos_lvt at ~6.7 uA/fin -> nfin = 6 each (a = 0.346 V at balance, tt).
*   NxA/NxB first inverters: drive xa (~1 fF) against the weak cross-coupled pair, kept small
*     so that `a` (80 uA) still slews fast -> nmos_lvt 3 / pmos_lvt 4.
*   NcA/NcB, NdA/NdB cross-coupled pairs: about 1/3.5 of the driving inverter, enough to
*     average the edges (duty within 0.5 % of the input's), small enough to keep hysteresis at a
*     few mV -> nmos_lvt 1 / pmos_lvt 1.
*   NoA/NoB output inverters: drive 2 fF with 5-14 ps (20-80 %) edges; P/N ratio set so
*     that rise and fall delays match (4 p fins gave rise 0.8 ps slower at tt; 5 gives 0.4 ps faster)
*     -> nmos_lvt 3 / pmos_lvt 5.
*   Cd: dummy load on ck2 equal to the clk load (1.5 fF + 0.5 fF wire) -> 2f*cscale.
*
* Measured in a scratch bench (pre-layout, schematic, ngspice, ASAP7 7nm_TT/SS/FF cards),
* driven by rx_amp from a 50 ohm pad with a 35 ps RC channel (strobe 1010 at 6 GHz; DQ PRBS7
* at 12 Gb/s), clk loaded with 1.5 fF + 0.5 fF; delay = input differential zero crossing to
* clk crossing VDD/2:
*                                    tt        ss        ff
*   delay, input rising  (ps)        26.8      38.9      20.6
*   delay, input falling (ps)        27.1      39.6      20.8
*   duty at 6 GHz (%)                50.26     50.59     50.15     (rx_amp out: 50.04/50.18/50.02)
*   isolated 1-pulse width error     +0.42 ps  +0.78 ps  +0.23 ps  (clk width - input width)
*   isolated 0-pulse width error     -0.31 ps  -0.62 ps  -0.18 ps  (input isolated pulses ~80 ps)
*   slicer delay spread over PRBS7   0.07 ps   0.09 ps   0.04 ps   (peak-to-peak, each edge)
*   clk 20-80 % rise / fall (ps)     7.9/9.5   12.2/13.8 5.5/7.1
*   supply current at 6 GHz (uA)     168       142       217
*   input capacitance at 1 GHz (fF)  0.79      0.66      0.89      (inp, at balance; inn equal)
*   DC trip with hysteresis (mV)     +6.2/-6.6 +8.6/-9.4 +5.4/-5.8 (up/down sweep, CM 0.2 V)
* Stand-alone, each input from a 2.7 kohm source with 2 fF and 25 ps edges, 6 GHz square wave,
* duty % / delay rise, fall ps:
*   CM 0.12 V, +-50 mV    50.15/29.9,30.2   50.33/41.3,41.8   49.89/24.0,23.9
*   CM 0.12 V, +-125 mV   50.30/22.9,23.4   50.41/30.7,31.4   50.10/18.5,18.6
*   CM 0.20 V, +-100 mV   50.37/22.7,23.3   50.46/30.5,31.2   50.19/18.2,18.5
*   CM 0.30 V, +-50 mV    50.47/27.3,28.0   50.43/36.6,37.3   50.28/21.8,22.2
*   CM 0.30 V, +-125 mV   50.63/21.8,22.8   50.76/29.2,30.5   50.42/17.3,18.0
*   The delay depends on the input slope at the crossing (amplitude, edge rate): the figures
*   driven by rx_amp above are the ones the lane sees. Pre-layout: wire loads are estimates.
*
.subckt dqs_buf inp inn clk VDD VSS
* bias shared by both tails
Nb   pb pb VDD VDD pmos_lvt nfin=2 l=21n
Rb   pb VSS {35k*rscale}
* stage A: a rises when inp > inn
NtA  tA pb VDD VDD pmos_lvt nfin=16 l=21n
N1A  dA inp tA VDD pmos_slvt nfin=6 l=21n
N2A  a  inn tA VDD pmos_slvt nfin=6 l=21n
N3A  dA dA VSS VSS nmos_lvt nfin=6 l=21n
N4A  a  dA VSS VSS nmos_lvt nfin=6 l=21n
* stage B: ab rises when inn > inp
NtB  tB pb VDD VDD pmos_lvt nfin=16 l=21n
N1B  dB inn tB VDD pmos_slvt nfin=6 l=21n
N2B  ab inp tB VDD pmos_slvt nfin=6 l=21n
N3B  dB dB VSS VSS nmos_lvt nfin=6 l=21n
N4B  ab dB VSS VSS nmos_lvt nfin=6 l=21n
* first inverters
NxAn xa a  VSS VSS nmos_lvt nfin=3 l=21n
NxAp xa a  VDD VDD pmos_lvt nfin=4 l=21n
NxBn xb ab VSS VSS nmos_lvt nfin=3 l=21n
NxBp xb ab VDD VDD pmos_lvt nfin=4 l=21n
* weak cross-coupled pair xa <-> xb
NcAn xb xa VSS VSS nmos_lvt nfin=1 l=21n
NcAp xb xa VDD VDD pmos_lvt nfin=1 l=21n
NcBn xa xb VSS VSS nmos_lvt nfin=1 l=21n
NcBp xa xb VDD VDD pmos_lvt nfin=1 l=21n
* output inverters: clk from xa, internal twin ck2 from xb
NoAn clk xa VSS VSS nmos_lvt nfin=3 l=21n
NoAp clk xa VDD VDD pmos_lvt nfin=5 l=21n
NoBn ck2 xb VSS VSS nmos_lvt nfin=3 l=21n
NoBp ck2 xb VDD VDD pmos_lvt nfin=5 l=21n
* weak cross-coupled pair clk <-> ck2
NdAn ck2 clk VSS VSS nmos_lvt nfin=1 l=21n
NdAp ck2 clk VDD VDD pmos_lvt nfin=1 l=21n
NdBn clk ck2 VSS VSS nmos_lvt nfin=1 l=21n
NdBp clk ck2 VDD VDD pmos_lvt nfin=1 l=21n
* dummy load on ck2, equal to the clk load
Cd   ck2 VSS {2f*cscale}
* estimated wire loads
Cw_pb  pb  VSS {0.15f*cscale*wirescale}
Cw_tA  tA  VSS {0.15f*cscale*wirescale}
Cw_tB  tB  VSS {0.15f*cscale*wirescale}
Cw_dA  dA  VSS {0.15f*cscale*wirescale}
Cw_dB  dB  VSS {0.15f*cscale*wirescale}
Cw_a   a   VSS {0.15f*cscale*wirescale}
Cw_ab  ab  VSS {0.15f*cscale*wirescale}
Cw_xa  xa  VSS {0.15f*cscale*wirescale}
Cw_xb  xb  VSS {0.15f*cscale*wirescale}
Cw_clk clk VSS {0.15f*cscale*wirescale}
Cw_ck2 ck2 VSS {0.15f*cscale*wirescale}
.ends dqs_buf
