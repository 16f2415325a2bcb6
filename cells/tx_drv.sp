* tx_drv -- pre-driver and 40 ohm source-series-terminated (SST) driver of one Catrak lane
* Ports: din pad VDD VSS.  pad = din polarity (non-inverting: I1, I2, I3, output stage = 4 inversions).
*
* Topology
*   din -> I1 (small input) -> I2 -> I3P -> gp -> pull-up   NOP (PMOS) + ROP 28 ohm -> pad
*                                 -> I3N -> gn -> pull-down NON (NMOS) + RON 28 ohm -> pad
*   Tapered inverters (fan-out about 3.5 a stage) from a 1.4 fF input to the 70 fF of output gates.
*   I3P and I3N are skewed so that each output transistor turns off faster than the other turns on
*   (I3P pulls gp up strongly, I3N pulls gn down strongly): less crowbar current at each edge.
*   Each output leg is a transistor in its linear region in series with a resistor; the pad sees
*   the leg's sum.
*
* Interface (designed for): din from tx_ser8, full-swing CMOS at 12 Gb/s with edges of about 15 ps;
* pad into ch_end (120 fF pad + ESD, 40 fF bump) + ch_line3mm (3 mm, 60 ohm, 0.9 pF) + ch_end +
* rx_term (50 ohm).  Pad swings 0 to VDD*(60+2+50)/(40+60+2+50) = 0.52 V at tt.
*
* Sizes (target -> equation -> margin -> nfin), lvt devices for fewer fins and less gate load
*   split: R_series = 28 ohm per leg, 70 % of the 40 ohm; the transistor gives the other 12 ohm.
*     A larger resistor share makes the output resistance flatter over the pad swing (the chord R
*     stays within 38.0-40.6 ohm from pad 0.1 to 0.6 V at tt, and the small-signal and chord values
*     at VDD/2 differ by 4 %; a 24 + 16 ohm split differed by 11 %), but the transistor must then be lower in
*     ohms: more fins, more area and more pre-driver energy.  28 + 12 keeps the output gates at 70 fF,
*     a 3-stage taper from a 1.4 fF input.
*   NON: 12 ohm small-signal at Vds about 0.09 V -> lvt NMOS linear-region slope 0.16 mS/fin at
*        Vgs = 0.7 V (scratch bench) -> 520 fins -> +4 % for the resistor-current slope -> nfin = 540
*   NOP: 12 ohm -> lvt PMOS slope 0.12 mS/fin -> 700 fins -> +3 % -> nfin = 720
*   I3P: drives gp (720 fins, about 40 fF) -> fan-out 3.4 -> 195 fins, skewed 2:1 p:n -> p 130, n 65
*   I3N: drives gn (540 fins, about 30 fF) -> fan-out 3.6 -> 145 fins, skewed n:p 1.6:1 -> n 90, p 55
*   I2:  drives I3P + I3N (340 fins, about 19 fF) -> fan-out 3.7 -> 90 fins -> p 52, n 38
*        (p:n 1.4 for equal edges: an lvt PMOS fin gives about 0.73 of an NMOS fin's current)
*   I1:  input capacitance about 1.5 fF -> 0.055 fF per fin -> 24 fins + 0.15 fF wire -> p 14, n 10
*   Wire loads: 0.15 fF x cscale x wirescale on n1, n2, gp, gn, dp, dn and pad.
*
* Measured in the scratch bench (pre-layout, schematic; tt = TT 0.70 V 25 C, ss = SS 0.665 V 100 C,
* ff = FF 0.735 V 0 C, rscale/cscale 1.0/1.2/0.8):
*   output R at pad = VDD/2, slope of a +-5 mV DC sweep (pull-up with din = VDD, pull-down with din = 0):
*     tt pull-up 40.5, pull-down 40.5 ohm;  ss 53.7, 51.6 ohm;  ff 31.4, 32.0 ohm
*     (chord from the rail: tt 38.9, 38.8; ss 50.5, 48.7; ff 30.4, 30.9 ohm)
*     spread over the corners: -22 % (ff) to +33 % (ss): rscale moves the 28 ohm by +-20 % and the
*     transistor part is 12.5 ohm at tt, 20 ohm at ss and 9 ohm at ff
*   din capacitance (charge of a full swing / VDD): tt 1.43 fF, ss 1.26 fF, ff 1.68 fF
*   PRBS7 at 12 Gb/s, 140 bits (din from a PWL source with 10 ps edges behind 150 ohm and two bench
*   inverters: din 10-90 % edges tt 12/15 ps, ss 16/18 ps, ff 10/14 ps; quiet neighbours; ideal supply):
*     pad 10-90 % rise/fall                  tt 53/49 ps   ss 81/75 ps   ff 32/29 ps
*       (the line's slow far-end charging shapes the top of each edge: the first step is fast)
*     pad high level                         tt 0.525 V    ss 0.488 V    ff 0.558 V
*     far-end eye at rx_term, height/width   tt 190 mV / 0.97 UI   ss 138 mV / 0.88 UI
*                                            ff 219 mV / 0.98 UI  (width at the eye's middle level)
*     supply (mean current, energy per bit)  tt 3.13 mA, 183 fJ/b;  ss 2.60 mA, 144 fJ/b;
*                                            ff 3.79 mA, 232 fJ/b  (peak 12.0 mA at tt, 15.7 mA at ff)
*   Sixteen drivers on pdn_tx with PRBS7 shifts, lines three to a ch_line3mm, tt: driver 0's far-end
*   eye 180 mV / 0.88 UI with both neighbours switching; VDD-VSS droop 4.1 mV mean, 11.6 mV worst.
*
* References: "Co-design of CML IO and Interposer Channel for Low Area and Power Signaling"
* (M. W. Chaudhary, A. Heinig), Section IV (driver resistance and pad capacitance set the rise time);
* "Design of High-Density Power-Efficient Transceiver for Next-Generation HBM", Chapter 5.2.2 (a
* low-impedance TX output on an RC-dominant line widens its bandwidth).
* In a sign-off run: clk6g to pad and the pad's mid-swing level in the lane's characterisation and
* this block's energy (data and strobe), at each corner with the run that printed them:
* docs/datasheet.md (per-block characterisation, energy by block).

.subckt tx_drv din pad VDD VSS
* pre-driver
NI1P n1 din VDD VDD pmos_lvt nfin=14 l=21n
NI1N n1 din VSS VSS nmos_lvt nfin=10 l=21n
NI2P n2 n1 VDD VDD pmos_lvt nfin=52 l=21n
NI2N n2 n1 VSS VSS nmos_lvt nfin=38 l=21n
NI3PP gp n2 VDD VDD pmos_lvt nfin=130 l=21n
NI3PN gp n2 VSS VSS nmos_lvt nfin=65 l=21n
NI3NP gn n2 VDD VDD pmos_lvt nfin=55 l=21n
NI3NN gn n2 VSS VSS nmos_lvt nfin=90 l=21n
* output legs: transistor + series resistor
NOP dp gp VDD VDD pmos_lvt nfin=720 l=21n
ROP dp pad {28*rscale}
NON dn gn VSS VSS nmos_lvt nfin=540 l=21n
RON dn pad {28*rscale}
* wire loads
Cw_n1 n1 VSS {0.15f*cscale*wirescale}
Cw_n2 n2 VSS {0.15f*cscale*wirescale}
Cw_gp gp VSS {0.15f*cscale*wirescale}
Cw_gn gn VSS {0.15f*cscale*wirescale}
Cw_dp dp VSS {0.15f*cscale*wirescale}
Cw_dn dn VSS {0.15f*cscale*wirescale}
Cw_pad pad VSS {0.15f*cscale*wirescale}
.ends tx_drv
