* rx_dqs_path: the lane's strobe receiver as one bench subcircuit, so that the lane (bench/lane.sp) and
* any other deck (block characterisation, timing) load and time these blocks exactly alike.
*
*   pad -> rx_amp -> soutp/soutn -> dqs_buf -> dqs_clk -> rx_dline (code dl0..dl6) -> dqs_i, dqs_q
*       -> rx_dqs_spine -> ti3, tq3 (this bit's tap) -> dqs_dist -> cki, ckib, ckq (this bit's
*       sampling clocks, outputs of this subcircuit)
*
* The strobe amplifier carries the DQ amplifier's load, so that the DQ and DQS paths' delays track:
*   the DQ rx_amp (bench/rx_dq_path.sp) drives two rx_sa inputs and the slicer's dqs_buf, about 3.8 fF
*   an output at tt while the samplers evaluate. Here the strobe's own dqs_buf stands in the slicer's
*   place, and two dummy rx_sa (xdse, xdso) hang on soutp/soutn: the same cell, clocked like the data's
*   (xdse by cki, xdso by ckib: their kickback comes at the same clock phases as the data samplers'),
*   trim at mid code 16 (trim4 high, as the lane's samplers start), q loaded like the data samplers'
*   q (a rx_dmx4 d input: 0.23 fF at tt from that cell's header, 0.23f*cscale here), qb with rx_sa's
*   own dummy. The dummies' clock pins add one rx_sa clock input (0.59 fF of charge a rising edge at
*   tt, from rx_sa's header) to each of cki and ckib; the distribution drives them with the data
*   samplers'. Their supply is vdd_dum (the lane counts it with the strobe path, a sixteenth).
* The strobe's distribution (cells/rx_dqs_spine.sp, xsp): dqs_i/dqs_q -> the sixteen bits' taps
*   ti<k>/tq<k>. This lane's bit sits on tap 3 (ti3/tq3: bit 3, 45 um from the root), a latest
*   tap of the cell's header (bits 3, 4, 11 and 12, between the two drivers of their half-spine,
*   alike by symmetry; the others 0.2 to 0.8 ps earlier at tt), so that the lane's strobe path is
*   the distribution's longest. The fifteen other taps carry the input of their bit's strobe
*   receiver: Ct<k>i/Ct<k>q of ctap*cscale each (ctap = 0.42f, set below: one rx_dskw's input,
*   its input charge over a rising edge over vdd, 0.415 fF at tt and 0.368 fF at ss in a scratch
*   deck of rx_dskw at code 32 into a dqs_dist with its lane loads; the ff run's operating point did
*   not converge and gave no figure). This bit's own tap drives its read deskew (rx_dskw, xdsk, code
*   dk0..dk5: the logic's DSKW code of the lane's bit, which the runner sets; the characterisation's
*   strobe decks hold it at the mid code 32, where the model's per-bit offsets are zero), whose
*   outputs drive its dqs_dist.
* Supplies: vdd_amp (rx_amp), vdd_dqsb (dqs_buf), vdd_dl (rx_dline), vdd_dist (rx_dskw and dqs_dist:
* the bit's own), vdd_dum
* (the two dummy samplers), vdd_sp (rx_dqs_spine: the lane counts it with the strobe path, a
* sixteenth); VSS common.
* Internal instance names: xamp, xdqsb, xdl, xsp, xdsk, xdist, xdse, xdso; the dummies' latches are dqe/dqeb and
* dqo/dqob under the instance (start states: X.dqe, X.dqeb, X.dqo, X.dqob).
* No figure is measured on this subcircuit alone: the lane's figures (catrak/lane.py) are its figures.
*
.param ctap = 0.42f
.subckt rx_dqs_path pad vref dl0 dl1 dl2 dl3 dl4 dl5 dl6 dk0 dk1 dk2 dk3 dk4 dk5 soutp soutn dqs_clk dqs_i dqs_q cki ckib ckq
+ vdd_amp vdd_dqsb vdd_dl vdd_dist vdd_dum vdd_sp VSS
Xamp  pad vref soutp soutn vdd_amp VSS rx_amp
Xdqsb soutp soutn dqs_clk vdd_dqsb VSS dqs_buf
Xdl   dqs_clk dl0 dl1 dl2 dl3 dl4 dl5 dl6 dqs_i dqs_q vdd_dl VSS rx_dline
Xsp   dqs_i dqs_q ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9 ti10 ti11 ti12 ti13 ti14 ti15 tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15
+ vdd_sp VSS rx_dqs_spine
* the fifteen other bits' strobe receivers on their taps
Ct0i ti0 VSS {ctap*cscale}
Ct0q tq0 VSS {ctap*cscale}
Ct1i ti1 VSS {ctap*cscale}
Ct1q tq1 VSS {ctap*cscale}
Ct2i ti2 VSS {ctap*cscale}
Ct2q tq2 VSS {ctap*cscale}
Ct4i ti4 VSS {ctap*cscale}
Ct4q tq4 VSS {ctap*cscale}
Ct5i ti5 VSS {ctap*cscale}
Ct5q tq5 VSS {ctap*cscale}
Ct6i ti6 VSS {ctap*cscale}
Ct6q tq6 VSS {ctap*cscale}
Ct7i ti7 VSS {ctap*cscale}
Ct7q tq7 VSS {ctap*cscale}
Ct8i ti8 VSS {ctap*cscale}
Ct8q tq8 VSS {ctap*cscale}
Ct9i ti9 VSS {ctap*cscale}
Ct9q tq9 VSS {ctap*cscale}
Ct10i ti10 VSS {ctap*cscale}
Ct10q tq10 VSS {ctap*cscale}
Ct11i ti11 VSS {ctap*cscale}
Ct11q tq11 VSS {ctap*cscale}
Ct12i ti12 VSS {ctap*cscale}
Ct12q tq12 VSS {ctap*cscale}
Ct13i ti13 VSS {ctap*cscale}
Ct13q tq13 VSS {ctap*cscale}
Ct14i ti14 VSS {ctap*cscale}
Ct14q tq14 VSS {ctap*cscale}
Ct15i ti15 VSS {ctap*cscale}
Ct15q tq15 VSS {ctap*cscale}
* this bit: its tap -> rx_dskw -> dqs_dist
Xdsk  ti3 tq3 ki3 kq3 dk0 dk1 dk2 dk3 dk4 dk5 vdd_dist VSS rx_dskw
Xdist ki3 kq3 cki ckib ckq vdd_dist VSS dqs_dist
* dummy samplers: the DQ amplifier's two samplers, on the strobe amplifier
Xdse  soutp soutn cki  VSS VSS VSS VSS vdd_dum dqe dqeb vdd_dum VSS rx_sa
Xdso  soutp soutn ckib VSS VSS VSS VSS vdd_dum dqo dqob vdd_dum VSS rx_sa
Cdqe  dqe VSS {0.23f*cscale}
Cdqo  dqo VSS {0.23f*cscale}
.ends rx_dqs_path
