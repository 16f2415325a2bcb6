* dqs_buf: rx_amp's differential output to a full-swing CMOS signal. One instance makes the
* 6 GHz strobe clock for rx_dline; a second instance is the DQ slicer in front of rx_pcpd.
* clk is high when inp > inn.
*
* Topology: a resistive-load preamplifier, then the active-load (high-gain) stage of the two-stage
* DQS amplifier in "Design of High-Density Power-Efficient Transceiver for Next-Generation HBM",
* Section 4.4 (Fig. 4.13), doubled so that both edges are symmetric, then inverters:
*   - Preamp P: a PMOS-input pair (lvt) with resistor loads to VSS, outputs pp (rises when
*     inp > inn) and pn, gain about 2.4 with about 18 GHz of bandwidth. It was added against the
*     strobe's jitter (notes/dqs_buf-jitter.md): the mirror stages below convert the slope of their
*     input at the crossing into delay (an integrating node that must travel about 0.2 V after the
*     input crosses), so crosstalk that modulates the strobe's slope or amplitude came out as delay
*     jitter. A steeper input through a linear, wide-band stage shortens that travel.
*   - Stage A and stage B: each a PMOS-input differential pair (input common mode 0.12 to 0.30 V
*     is below an NMOS threshold) with an NMOS current-mirror load, driven by pp/pn. A's output `a`
*     rises when inp > inn, B (inputs swapped) gives `ab`, which rises when inn > inp. A single
*     mirror stage turns off its mirror slowly, so its rising edge lags its falling edge (a lone
*     stage gave 45 % duty at tt, 42 % at ss).
*   - First inverters a -> xa, ab -> xb, and a weak cross-coupled inverter pair between xa and
*     xb: each edge of xa is pulled by the opposite-sense edge of xb, so the slow edge of one
*     stage is averaged with the fast edge of the other, and an inverter threshold that is not
*     at the mirror's balance voltage shifts A and B in opposite directions and cancels.
*   - Output inverters xa -> clk and xb -> ck2 (ck2 is internal, loaded by Cd like clk), with a
*     second weak cross-coupled pair between clk and ck2.
*   - All tails are mirrored from one diode-connected PMOS Nb and resistor Rb (no ideal source).
*   The cross-coupled pairs give a small symmetric hysteresis (about +-6 mV input-referred at
*   tt, +-9 mV at ss, measured in a DC up/down sweep of the draft without the preamp; the preamp
*   divides it by its gain), which adds equally to both edges.
*
* Interface (designed for):
*   inp/inn: from rx_amp outp/outn, common mode 0.12 to 0.30 V, +-100 to +-250 mV differential
*            at 6 GHz (strobe) or 12 Gb/s NRZ (slicer); gate inputs, each one 16-fin lvt gate,
*            about 1.0 fF (estimated from the draft's 0.79 fF for two 6-fin slvt gates; not
*            remeasured).
*   clk:     full-swing CMOS, load about 1.5 fF plus wire (benched with 1.5 fF + 0.5 fF).
*
* Sizes (target -> equation -> margin -> choice):
*   NtP/N1P/N2P/RPp/RPn preamp: output common mode 0.2 V (inside stage A's 0.12..0.30 V) with
*     gain ~2.4 -> I/2 x R = 0.2 V at 50 uA a side -> R = 4k*rscale; tail 100 uA = 20 fins at
*     5 uA/fin from Nb; gm ~ 0.6 mS at ~3 uA/fin (gm/Id ~ 12/V) -> pmos_lvt 16 fins each.
*     Bandwidth: 4k x ~2.2 fF (two stage-A gates, drains, wire) -> ~18 GHz. Variants tried in the
*     jitter bench (notes/dqs_buf-jitter.md): 12 fins/6k and 24 fins/2.7k gave -0.037 and -0.032
*     ps/mV at tt against -0.034 for this one; 100 uA is the knee.
*   N1A/N2A/N1B/N2B pairs: tail must stay out of triode at input CM 0.30 V at ss (VDD 0.665 V):
*     Vtail = CM + Vsg -> lowest-Vt device, Vsg ~ 0.30 V at ~6.7 uA/fin -> Vsd(tail) estimated
*     ~0.07 V there, measured 0.17 V (tt) and 0.16 V (ss) at CM 0.2 V -> pmos_slvt nfin = 6 each.
*   NtA/NtB tails: 80 uA each for ~3 ps of slewing on `a` (C ~ 0.8 fF, 0.3 V) -> 8:1 from Nb at
*     5 uA/fin -> pmos_lvt nfin = 16 each (32 fins gave only -0.040 ps/mV at tt, duty 50.8 %).
*   Nb/Rb bias: Iref = (VDD - Vsg(Nb))/Rb = (0.70 - 0.35)/35k = 10 uA -> Nb pmos_lvt nfin = 2,
*     Rb = 35k*rscale.
*   N3/N4 mirrors: balance voltage Vgs(40 uA) near the first inverter's threshold (~0.34 V)
*     -> nmos_lvt at ~6.7 uA/fin -> nfin = 6 each (a = 0.346 V at balance, tt).
*   NxA/NxB first inverters: drive xa (~1 fF) against the weak cross-coupled pair, kept small
*     so that `a` (80 uA) still slews fast -> nmos_lvt 3 / pmos_lvt 4.
*   NcA/NcB, NdA/NdB cross-coupled pairs: about 1/3.5 of the driving inverter, enough to
*     average the edges, small enough to keep hysteresis at a few mV -> nmos_lvt 1 / pmos_lvt 1.
*   NoA/NoB output inverters: drive 2 fF with 5-14 ps (20-80 %) edges; P/N ratio set so
*     that rise and fall delays match -> nmos_lvt 3 / pmos_lvt 5.
*   Cd: dummy load on ck2 equal to the clk load (1.5 fF + 0.5 fF wire) -> 2f*cscale.
*
* Simulated with the preamp (pre-layout, schematic, ngspice, ASAP7 7nm_TT/SS/FF cards), bench/
* tb_dqs_buf.sp through catrak.pcpd's buffer bench (`python3 -m catrak.pcpd buffer --corner X`):
* pad source behind 50 ohm into 50 ohm with 1.4 pF, rx_amp (the working copy of the same hour),
* dqs_buf, clk loaded 1.5 + 0.5 fF; 6 GHz strobe; delay = outp - outn zero crossing to clk at VDD/2;
* jitter gains from steps of the strobe's swing (+-10 % at the pad: 28 / 20 / 31 mV of rx_amp
* output amplitude at tt / ss / ff) and of its edge times (+-2 ps), each every four cycles:
*                                       tt             ss             ff
*   delay rise / fall (ps)              26.99 / 27.71  42.82 / 44.57  19.29 / 19.64
*   duty at 6 GHz (%)                   49.69          49.98          49.77
*   ps out per ps in (rise / fall)      1.005 / 0.997  1.005 / 0.993  1.005 / 0.997
*   ps per mV of amplitude (r / f)      -0.036/-0.032  -0.097/-0.090  -0.020/-0.018
*   supply current, 6 GHz (uA)          250            211            320
* The same bench and rx_amp with the previous draft (no preamp): -0.046/-0.043, -0.108/-0.100 and
* -0.028/-0.027 ps/mV, duty 49.45 / 49.45 / 49.61 %, 167 / 142 / 210 uA, delays 26.5/26.8,
* 41.9/42.8, 18.5/18.6 ps. The added jitter is amplitude (slope) to phase conversion; the buffer
* passes input timing one to one.
* The draft's stand-alone table (2.7 kohm sources, +-50 to +-125 mV, 25 ps edges) and its DC trip
* sweep were not rerun with the preamp.
* In a sign-off run: the strobe's dqs_buf in the lane's characterisation (its clock after the strobe's
* TX output, the strobe's TIE at cki) and the slicer in the detector's bench (its delays), at each
* corner with the run that printed them: docs/datasheet.md (per-block characterisation).
*
.subckt dqs_buf inp inn clk VDD VSS
* bias shared by both tails
Nb   pb pb VDD VDD pmos_lvt nfin=2 l=21n
Rb   pb VSS {35k*rscale}
* preamp: resistive-load PMOS pair, pp rises when inp > inn
NtP  tP pb VDD VDD pmos_lvt nfin=20 l=21n
N1P  pn inp tP VDD pmos_lvt nfin=16 l=21n
N2P  pp inn tP VDD pmos_lvt nfin=16 l=21n
RPn  pn VSS {4k*rscale}
RPp  pp VSS {4k*rscale}
Cw_tP tP VSS {0.15f*cscale*wirescale}
Cw_pp pp VSS {0.15f*cscale*wirescale}
Cw_pn pn VSS {0.15f*cscale*wirescale}
* stage A: a rises when inp > inn
NtA  tA pb VDD VDD pmos_lvt nfin=16 l=21n
N1A  dA pp tA VDD pmos_slvt nfin=6 l=21n
N2A  a  pn tA VDD pmos_slvt nfin=6 l=21n
N3A  dA dA VSS VSS nmos_lvt nfin=6 l=21n
N4A  a  dA VSS VSS nmos_lvt nfin=6 l=21n
* stage B: ab rises when inn > inp
NtB  tB pb VDD VDD pmos_lvt nfin=16 l=21n
N1B  dB pn tB VDD pmos_slvt nfin=6 l=21n
N2B  ab pp tB VDD pmos_slvt nfin=6 l=21n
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
