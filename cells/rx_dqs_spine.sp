* rx_dqs_spine -- the strobe's distribution to the sixteen DQ bits: its drivers and its wire, for
* both phases (dqs_i -> ti<k>, dqs_q -> tq<k>), non-inverting (two inverters on every path).
* Ports: dqs_i dqs_q ti0 ... ti15 tq0 ... tq15 VDD VSS.
*   dqs_i, dqs_q: from rx_dline at the root (the strobe's slice, in the middle between bits 7 and 8).
*     Input capacitance 3.6 fF each at tt (3.1 ss, 4.3 ff; measured below), against the 31.5 fF that
*     rx_dline's output stage is sized for.
*   ti<k>, tq<k>: bit k's taps, the far end of each tap's stub, where bit k's strobe receiver (its
*     read deskew cell, then its dqs_dist) hangs.
*
* Geometry (cells/rx_rstfan.sp's; an estimate, pre-layout): sixteen DQ slices in one column at a
*   pitch of 10 um; bit k's tap 5 + 10 (7 - k) um from the root for k <= 7 (left half) and
*   5 + 10 (k - 8) um for k >= 8 (right half).  Every wire is minimum-width M6 (11.9 ohm/um,
*   0.176 fF/um: the kit flow's layer RC table), a pi section a segment (R = 11.9 ohm/um x length x
*   rscale, C = 0.176 fF/um x length x cscale x wirescale, half at each end), and each tap's stub
*   0.15 fF x cscale x wirescale.
*
* Topology (chosen; "c" in the table below): each half of each phase is a balanced tree with two
*   drivers on its spine.
*     dqs_<p> -> root inverter R (at the root, one a half) -> trunk, 40 um (to the half's centroid,
*     between its taps at 35 and 45 um) -> split -> two branches of 20 um each -> driver inverters
*     Da at 20 um and Db at 60 um (the centroids of the half's inner four and outer four taps) -> the
*     half's spine, 5 to 75 um from the root, one wire through its eight taps and both drivers.
*   Every tap is then at most 15 um of spine from a driver (taps at 5, 15, 25, 35 um: 15, 5, 5, 15
*   from Da), and the root reaches both drivers through equal wire (40 + 20 um), so that the
*   sixteen arrivals differ only by the spine's last 5 to 15 um.  Nets: <p><s>t0 (R's output),
*   <p><s>tm (the split), <p><s>ta, <p><s>tb (the drivers' inputs), <p><s>d20, <p><s>d60 (the
*   drivers' outputs on the spine); p = i or q, s = l (left: bits 7 ... 0) or r (right: bits 8 ... 15).
*   t0, tm, ta and tb are inverted (high while dqs_<p> is low): a start state sets them so.
*   Wire per phase: 2 x (40 + 2 x 20) um of trunk and branches plus 2 x 70 um of spine = 300 um,
*   52.8 fF at tt (plus 16 stubs, 2.4 fF); the two phases 600 um.
*   Latest bits: 3, 4, 11 and 12 (taps 45, 35, 35 and 45 um: between the two drivers of their half,
*   15 um from each), by symmetry alike; the ends of each spine (bits 0, 7, 8, 15, 15 um beyond a
*   driver) 0.2 ps earlier at tt and 0.5 ps at ss with doubled wires, bits 1, 2, 5, 6, 9, 10, 13,
*   14 (5 um from a driver) the earliest.
*
* Topologies compared (a design deck: rx_dline's output stage in front, this cell, and on every tap
*   a dqs_dist in transistors with the rstfan bench's loads (cki 3 fF, ckib 1.5 fF, ckq 1.5 fF) for
*   bit k's strobe receiver, dqs_q driven 41.67 ps after dqs_i; command below):
*   a: root-driven: a buffer at the root (pre-driver 20n/24p, driver 80n/90p lvt) on both half-
*      spines, taps 5 ... 75 um from it (the rstfan bench's stand-in before this cell was this
*      topology at 30n/39p, 102n/114p behind a kit BUFx4: its sixteen ckib 15.7 / 19.9 / 12.0 ps
*      apart at tt / ss / ff, 33.2 ps at ss with doubled wires).
*   b: root inverter (12n/14p a half) -> 40 um trunk -> one driver (36n/42p) at the centroid of each
*      half-spine (40 um), taps 5 to 35 um from it on either side.
*   c: this cell (R 14n/17p, Da and Db 20n/24p, lvt).
*   Figures of each at a corner: spread = latest less earliest of the sixteen cki arrivals (rising,
*   falling, ckq rising), latest = the bit (lowest index among equals) of the latest rising cki,
*   tap = dqs_i mid-swing to the tap's mid-swing (earliest - latest of the sixteen), cki = dqs_i to
*   cki (earliest - latest), ps/mV = the sixteen cki arrivals' mean at vdd - 20 mV less that at
*   vdd + 20 mV on this cell's supply alone, over 40 mV; I = this cell's supply current, E its energy
*   per strobe cycle (both phases, two whole periods from 600 ps); Cin = the charge into dqs_i
*   (dqs_q) over its rising edge (30 ps before to 50 ps after its mid-swing) over vdd.
*        corner  spread rise/fall/q  latest  tap (ps)     cki (ps)     ps/mV   I (uA) E (fJ)  Cin i/q (fF)
*   a  tt      15.95 14.29 15.93   0   11.2- 23.2   30.9-  46.8  0.057    581  67.8  2.61/2.61
*   a  ss      20.57 17.32 20.51   0   15.4- 31.4   46.6-  67.1  0.093    575  63.7  2.31/2.29
*   a  ff      12.04 11.12 12.03   0    9.0- 17.9   22.2-  34.3  0.037    606  74.2  3.07/3.05
*   a  ss_wl2  34.02 27.84 33.92   0   18.0- 45.8   54.5-  88.5  0.145    819  90.8  2.31/2.29
*   b  tt       2.86  2.57  2.86   0   23.1- 25.4   43.3-  46.1  0.048    695  81.1  3.07/3.08
*   b  ss       3.64  3.17  3.63   0   34.3- 37.4   66.0-  69.6  0.076    710  78.7  2.68/2.66
*   b  ff       2.22  2.00  2.21   0   16.2- 18.0   29.9-  32.1  0.030    696  85.3  3.62/3.61
*   b  ss_wl2   5.93  5.19  5.91   0   54.2- 59.6   91.8-  97.7  0.104   1103 122.3  2.55/2.52
*   c  tt       0.56  0.52  0.56   3   30.7- 31.2   50.7-  51.3  0.048    844  98.4  3.60/3.61
*   c  ss       0.74  0.67  0.73   3   44.6- 45.3   76.0-  76.8  0.070    860  95.4  3.08/3.05
*   c  ff       0.42  0.39  0.42   3   21.1- 21.5   34.7-  35.1  0.030    832 101.9  4.30/4.29
*   c  ss_wl2   1.26  1.15  1.26   3   68.9- 70.1  106.4- 107.7  0.088   1281 141.9  2.86/2.83
*   (made by python3 -m catrak.spine --corner C [--wirescale 2] --topology a|b|c [--vdd-delta-mv
*   +20 | -20]: three runs a row, "ss_wl2" = ss with --wirescale 2; about 45 CPU s a run.)
*   Choice: c.  Its spread is 0.4 to 1.3 ps at every corner (b: 2.2 to 5.9 ps, a: 12 to 34 ps), a
*   fifth of b's, so the sixteen bits' read deskew spends almost none of its range on the
*   distribution; its supply sensitivity is b's at tt, ss and ff and lower with doubled wires
*   (0.088 against 0.104 ps/mV); its delay is 6 to 12 ps longer than b's (40 um more wire a half
*   behind the root inverter) and its supply current 20 % more (844 against 695 uA at tt: 98 fJ a
*   strobe cycle, 3.1 fJ a bit of the sixteen at 12 Gb/s).  a misses the spread's aim (about 8 ps at
*   ss with doubled wires) four times over; b meets it (5.9 ps) with little room.
*
* Sizes (target -> equation -> choice; lvt, l = 21n)
*   Da, Db 20n/24p: a driver's share of the spine is 35 um (6.2 fF x cscale) and four taps, each a
*     stub (0.15 fF) and a strobe receiver's input (dqs_dist's 1.59 fF at tt, its header): about
*     13 fF at tt, 24 fF at ss with doubled wires.  About 11 kohm a fin (cells/rx_rstfan.sp's
*     estimate) -> 0.25 kohm on 44 fins -> 0.69 x 0.25 k x 13 fF = 2.3 ps, and the 15 um of spine
*     to its farthest taps (0.18 kohm, 2.6 fF) a few tenths of a ps: the spread is set by the
*     spine's last 10 um, not by the driver.  Fan-out 5 from its 44-fin gate (2.6 fF).
*   R 14n/17p (one a half, 62 fins a phase on dqs_i: 3.6 fF at tt): it drives 80 um of trunk and
*     branches (14.1 fF x cscale, 33.8 fF at ss with doubled wires) and two drivers' gates
*     (5.3 fF): 19 fF at tt on 31 fins, fan-out 10 with the wire, which sets most of the delay
*     (dqs_i to the taps 31 ps at tt, 70 ps at ss with doubled wires).
*     Its pull-up is the weaker side at ss: R adds +2.0 ps of high time there (+6.2 ps with doubled
*     wires), and cki's duty error on the lane's strobe path is +2.76 / +4.89 / +2.14 ps at tt / ss /
*     ff.  R 13n/19p takes that out (-0.01 / -0.11 / +0.40 ps) but was not kept: in the rstfan
*     bench, whose bits have no rx_dskw, it shortened cki's high time and the even dividers'
*     recovery at ss with doubled wires from 54 to 38 ps, and they missed their first edge
*     (notes/strobe-path-duty.md; signoff/pending strobe_path_duty).
*   Two other sizings of c were run (same deck, nominal supply; spread, cki, E, Cin on dqs_i):
*     R 10n/12p, Da/Db 14n/17p:  tt 0.60 ps, 59.5-60.1 ps,  94 fJ, 2.5 fF; ss_wl2 1.54 ps,
*                                124.6-126.2 ps, 113 fJ, 1.9 fF
*     R 20n/24p, Da/Db 28n/34p:  tt 0.54 ps, 45.0-45.5 ps, 105 fJ, 5.1 fF; ss_wl2 1.20 ps,
*                                91.3-92.5 ps, 155 fJ, 4.2 fF
*     The spread hardly moves with size (it is the wire's); the smaller one adds 9 to 18 ps of delay
*     (and of supply-sensitive path) for 4 to 20 % less supply, the larger one takes 5 fF from
*     rx_dline's stage and 7 to 10 % more supply for 6 to 15 ps less delay.  The middle one is kept.
*   Both halves and both phases alike (dqs_q's path is a copy of dqs_i's, so ckq - cki stays
*   dqs_q - dqs_i at every tap: ckq's spread equals cki's within 0.01 ps in the table).
*
* In the benches: the rstfan bench (bench/tb_rx_rstfan.sp) drives this cell from rx_dline's output
*   stage (dqs_q tied low), with rx_rstfan on tap 7; the lane's strobe receiver (bench/rx_dqs_path.sp)
*   hangs its bit on tap 3 (a latest bit), the other fifteen taps loaded.
* Not done: layout (the wire is the estimate above), mismatch (the drivers' and the taps' mismatch
*   will set the real spread and which bit is latest), supply noise other than the static +-20 mV,
*   a tap load other than dqs_dist's input (the read deskew cell's input will take its place),
*   sizes other than those in the table and the two above.
*
.subckt rx_dqs_spine dqs_i dqs_q ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7
+ ti8 ti9 ti10 ti11 ti12 ti13 ti14 ti15 tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7
+ tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15
+ VDD VSS
* ---- dqs_i, left: bits 7 ... 0: root inverter -> trunk 40 um -> split -> 20 um each -> two drivers
Nilr_p ilt0 dqs_i VDD VDD pmos_lvt nfin=17 l=21n
Nilr_n ilt0 dqs_i VSS VSS nmos_lvt nfin=14 l=21n
Rilt ilt0 iltm {11.9*40*rscale}
Cilta ilt0 VSS {0.176f*20*cscale*wirescale}
Ciltb iltm VSS {0.176f*20*cscale*wirescale}
Rilba iltm ilta {11.9*20*rscale}
Cilbaa iltm VSS {0.176f*10*cscale*wirescale}
Cilbab ilta VSS {0.176f*10*cscale*wirescale}
Rilbb iltm iltb {11.9*20*rscale}
Cilbba iltm VSS {0.176f*10*cscale*wirescale}
Cilbbb iltb VSS {0.176f*10*cscale*wirescale}
Nilda_p ild20 ilta VDD VDD pmos_lvt nfin=24 l=21n
Nilda_n ild20 ilta VSS VSS nmos_lvt nfin=20 l=21n
Nildb_p ild60 iltb VDD VDD pmos_lvt nfin=24 l=21n
Nildb_n ild60 iltb VSS VSS nmos_lvt nfin=20 l=21n
* spine, 5 to 75 um from the root: ti7 - ti6 - ild20 - ti5 - ti4 - ti3 - ti2 - ild60 - ti1 - ti0
Rils5 ti7 ti6 {11.9*10*rscale}
Cils5a ti7 VSS {0.176f*5*cscale*wirescale}
Cils5b ti6 VSS {0.176f*5*cscale*wirescale}
Rils15 ti6 ild20 {11.9*5*rscale}
Cils15a ti6 VSS {0.176f*2.5*cscale*wirescale}
Cils15b ild20 VSS {0.176f*2.5*cscale*wirescale}
Rils20 ild20 ti5 {11.9*5*rscale}
Cils20a ild20 VSS {0.176f*2.5*cscale*wirescale}
Cils20b ti5 VSS {0.176f*2.5*cscale*wirescale}
Rils25 ti5 ti4 {11.9*10*rscale}
Cils25a ti5 VSS {0.176f*5*cscale*wirescale}
Cils25b ti4 VSS {0.176f*5*cscale*wirescale}
Rils35 ti4 ti3 {11.9*10*rscale}
Cils35a ti4 VSS {0.176f*5*cscale*wirescale}
Cils35b ti3 VSS {0.176f*5*cscale*wirescale}
Rils45 ti3 ti2 {11.9*10*rscale}
Cils45a ti3 VSS {0.176f*5*cscale*wirescale}
Cils45b ti2 VSS {0.176f*5*cscale*wirescale}
Rils55 ti2 ild60 {11.9*5*rscale}
Cils55a ti2 VSS {0.176f*2.5*cscale*wirescale}
Cils55b ild60 VSS {0.176f*2.5*cscale*wirescale}
Rils60 ild60 ti1 {11.9*5*rscale}
Cils60a ild60 VSS {0.176f*2.5*cscale*wirescale}
Cils60b ti1 VSS {0.176f*2.5*cscale*wirescale}
Rils65 ti1 ti0 {11.9*10*rscale}
Cils65a ti1 VSS {0.176f*5*cscale*wirescale}
Cils65b ti0 VSS {0.176f*5*cscale*wirescale}
* ---- dqs_i, right: bits 8 ... 15: root inverter -> trunk 40 um -> split -> 20 um each -> two drivers
Nirr_p irt0 dqs_i VDD VDD pmos_lvt nfin=17 l=21n
Nirr_n irt0 dqs_i VSS VSS nmos_lvt nfin=14 l=21n
Rirt irt0 irtm {11.9*40*rscale}
Cirta irt0 VSS {0.176f*20*cscale*wirescale}
Cirtb irtm VSS {0.176f*20*cscale*wirescale}
Rirba irtm irta {11.9*20*rscale}
Cirbaa irtm VSS {0.176f*10*cscale*wirescale}
Cirbab irta VSS {0.176f*10*cscale*wirescale}
Rirbb irtm irtb {11.9*20*rscale}
Cirbba irtm VSS {0.176f*10*cscale*wirescale}
Cirbbb irtb VSS {0.176f*10*cscale*wirescale}
Nirda_p ird20 irta VDD VDD pmos_lvt nfin=24 l=21n
Nirda_n ird20 irta VSS VSS nmos_lvt nfin=20 l=21n
Nirdb_p ird60 irtb VDD VDD pmos_lvt nfin=24 l=21n
Nirdb_n ird60 irtb VSS VSS nmos_lvt nfin=20 l=21n
* spine, 5 to 75 um from the root: ti8 - ti9 - ird20 - ti10 - ti11 - ti12 - ti13 - ird60 - ti14 - ti15
Rirs5 ti8 ti9 {11.9*10*rscale}
Cirs5a ti8 VSS {0.176f*5*cscale*wirescale}
Cirs5b ti9 VSS {0.176f*5*cscale*wirescale}
Rirs15 ti9 ird20 {11.9*5*rscale}
Cirs15a ti9 VSS {0.176f*2.5*cscale*wirescale}
Cirs15b ird20 VSS {0.176f*2.5*cscale*wirescale}
Rirs20 ird20 ti10 {11.9*5*rscale}
Cirs20a ird20 VSS {0.176f*2.5*cscale*wirescale}
Cirs20b ti10 VSS {0.176f*2.5*cscale*wirescale}
Rirs25 ti10 ti11 {11.9*10*rscale}
Cirs25a ti10 VSS {0.176f*5*cscale*wirescale}
Cirs25b ti11 VSS {0.176f*5*cscale*wirescale}
Rirs35 ti11 ti12 {11.9*10*rscale}
Cirs35a ti11 VSS {0.176f*5*cscale*wirescale}
Cirs35b ti12 VSS {0.176f*5*cscale*wirescale}
Rirs45 ti12 ti13 {11.9*10*rscale}
Cirs45a ti12 VSS {0.176f*5*cscale*wirescale}
Cirs45b ti13 VSS {0.176f*5*cscale*wirescale}
Rirs55 ti13 ird60 {11.9*5*rscale}
Cirs55a ti13 VSS {0.176f*2.5*cscale*wirescale}
Cirs55b ird60 VSS {0.176f*2.5*cscale*wirescale}
Rirs60 ird60 ti14 {11.9*5*rscale}
Cirs60a ird60 VSS {0.176f*2.5*cscale*wirescale}
Cirs60b ti14 VSS {0.176f*2.5*cscale*wirescale}
Rirs65 ti14 ti15 {11.9*10*rscale}
Cirs65a ti14 VSS {0.176f*5*cscale*wirescale}
Cirs65b ti15 VSS {0.176f*5*cscale*wirescale}
* ---- dqs_q, left: bits 7 ... 0: root inverter -> trunk 40 um -> split -> 20 um each -> two drivers
Nqlr_p qlt0 dqs_q VDD VDD pmos_lvt nfin=17 l=21n
Nqlr_n qlt0 dqs_q VSS VSS nmos_lvt nfin=14 l=21n
Rqlt qlt0 qltm {11.9*40*rscale}
Cqlta qlt0 VSS {0.176f*20*cscale*wirescale}
Cqltb qltm VSS {0.176f*20*cscale*wirescale}
Rqlba qltm qlta {11.9*20*rscale}
Cqlbaa qltm VSS {0.176f*10*cscale*wirescale}
Cqlbab qlta VSS {0.176f*10*cscale*wirescale}
Rqlbb qltm qltb {11.9*20*rscale}
Cqlbba qltm VSS {0.176f*10*cscale*wirescale}
Cqlbbb qltb VSS {0.176f*10*cscale*wirescale}
Nqlda_p qld20 qlta VDD VDD pmos_lvt nfin=24 l=21n
Nqlda_n qld20 qlta VSS VSS nmos_lvt nfin=20 l=21n
Nqldb_p qld60 qltb VDD VDD pmos_lvt nfin=24 l=21n
Nqldb_n qld60 qltb VSS VSS nmos_lvt nfin=20 l=21n
* spine, 5 to 75 um from the root: tq7 - tq6 - qld20 - tq5 - tq4 - tq3 - tq2 - qld60 - tq1 - tq0
Rqls5 tq7 tq6 {11.9*10*rscale}
Cqls5a tq7 VSS {0.176f*5*cscale*wirescale}
Cqls5b tq6 VSS {0.176f*5*cscale*wirescale}
Rqls15 tq6 qld20 {11.9*5*rscale}
Cqls15a tq6 VSS {0.176f*2.5*cscale*wirescale}
Cqls15b qld20 VSS {0.176f*2.5*cscale*wirescale}
Rqls20 qld20 tq5 {11.9*5*rscale}
Cqls20a qld20 VSS {0.176f*2.5*cscale*wirescale}
Cqls20b tq5 VSS {0.176f*2.5*cscale*wirescale}
Rqls25 tq5 tq4 {11.9*10*rscale}
Cqls25a tq5 VSS {0.176f*5*cscale*wirescale}
Cqls25b tq4 VSS {0.176f*5*cscale*wirescale}
Rqls35 tq4 tq3 {11.9*10*rscale}
Cqls35a tq4 VSS {0.176f*5*cscale*wirescale}
Cqls35b tq3 VSS {0.176f*5*cscale*wirescale}
Rqls45 tq3 tq2 {11.9*10*rscale}
Cqls45a tq3 VSS {0.176f*5*cscale*wirescale}
Cqls45b tq2 VSS {0.176f*5*cscale*wirescale}
Rqls55 tq2 qld60 {11.9*5*rscale}
Cqls55a tq2 VSS {0.176f*2.5*cscale*wirescale}
Cqls55b qld60 VSS {0.176f*2.5*cscale*wirescale}
Rqls60 qld60 tq1 {11.9*5*rscale}
Cqls60a qld60 VSS {0.176f*2.5*cscale*wirescale}
Cqls60b tq1 VSS {0.176f*2.5*cscale*wirescale}
Rqls65 tq1 tq0 {11.9*10*rscale}
Cqls65a tq1 VSS {0.176f*5*cscale*wirescale}
Cqls65b tq0 VSS {0.176f*5*cscale*wirescale}
* ---- dqs_q, right: bits 8 ... 15: root inverter -> trunk 40 um -> split -> 20 um each -> two drivers
Nqrr_p qrt0 dqs_q VDD VDD pmos_lvt nfin=17 l=21n
Nqrr_n qrt0 dqs_q VSS VSS nmos_lvt nfin=14 l=21n
Rqrt qrt0 qrtm {11.9*40*rscale}
Cqrta qrt0 VSS {0.176f*20*cscale*wirescale}
Cqrtb qrtm VSS {0.176f*20*cscale*wirescale}
Rqrba qrtm qrta {11.9*20*rscale}
Cqrbaa qrtm VSS {0.176f*10*cscale*wirescale}
Cqrbab qrta VSS {0.176f*10*cscale*wirescale}
Rqrbb qrtm qrtb {11.9*20*rscale}
Cqrbba qrtm VSS {0.176f*10*cscale*wirescale}
Cqrbbb qrtb VSS {0.176f*10*cscale*wirescale}
Nqrda_p qrd20 qrta VDD VDD pmos_lvt nfin=24 l=21n
Nqrda_n qrd20 qrta VSS VSS nmos_lvt nfin=20 l=21n
Nqrdb_p qrd60 qrtb VDD VDD pmos_lvt nfin=24 l=21n
Nqrdb_n qrd60 qrtb VSS VSS nmos_lvt nfin=20 l=21n
* spine, 5 to 75 um from the root: tq8 - tq9 - qrd20 - tq10 - tq11 - tq12 - tq13 - qrd60 - tq14 - tq15
Rqrs5 tq8 tq9 {11.9*10*rscale}
Cqrs5a tq8 VSS {0.176f*5*cscale*wirescale}
Cqrs5b tq9 VSS {0.176f*5*cscale*wirescale}
Rqrs15 tq9 qrd20 {11.9*5*rscale}
Cqrs15a tq9 VSS {0.176f*2.5*cscale*wirescale}
Cqrs15b qrd20 VSS {0.176f*2.5*cscale*wirescale}
Rqrs20 qrd20 tq10 {11.9*5*rscale}
Cqrs20a qrd20 VSS {0.176f*2.5*cscale*wirescale}
Cqrs20b tq10 VSS {0.176f*2.5*cscale*wirescale}
Rqrs25 tq10 tq11 {11.9*10*rscale}
Cqrs25a tq10 VSS {0.176f*5*cscale*wirescale}
Cqrs25b tq11 VSS {0.176f*5*cscale*wirescale}
Rqrs35 tq11 tq12 {11.9*10*rscale}
Cqrs35a tq11 VSS {0.176f*5*cscale*wirescale}
Cqrs35b tq12 VSS {0.176f*5*cscale*wirescale}
Rqrs45 tq12 tq13 {11.9*10*rscale}
Cqrs45a tq12 VSS {0.176f*5*cscale*wirescale}
Cqrs45b tq13 VSS {0.176f*5*cscale*wirescale}
Rqrs55 tq13 qrd60 {11.9*5*rscale}
Cqrs55a tq13 VSS {0.176f*2.5*cscale*wirescale}
Cqrs55b qrd60 VSS {0.176f*2.5*cscale*wirescale}
Rqrs60 qrd60 tq14 {11.9*5*rscale}
Cqrs60a qrd60 VSS {0.176f*2.5*cscale*wirescale}
Cqrs60b tq14 VSS {0.176f*2.5*cscale*wirescale}
Rqrs65 tq14 tq15 {11.9*10*rscale}
Cqrs65a tq14 VSS {0.176f*5*cscale*wirescale}
Cqrs65b tq15 VSS {0.176f*5*cscale*wirescale}
* ---- each tap's stub (to its bit's strobe receiver)
Cw_ti0 ti0 VSS {0.15f*cscale*wirescale}
Cw_ti1 ti1 VSS {0.15f*cscale*wirescale}
Cw_ti2 ti2 VSS {0.15f*cscale*wirescale}
Cw_ti3 ti3 VSS {0.15f*cscale*wirescale}
Cw_ti4 ti4 VSS {0.15f*cscale*wirescale}
Cw_ti5 ti5 VSS {0.15f*cscale*wirescale}
Cw_ti6 ti6 VSS {0.15f*cscale*wirescale}
Cw_ti7 ti7 VSS {0.15f*cscale*wirescale}
Cw_ti8 ti8 VSS {0.15f*cscale*wirescale}
Cw_ti9 ti9 VSS {0.15f*cscale*wirescale}
Cw_ti10 ti10 VSS {0.15f*cscale*wirescale}
Cw_ti11 ti11 VSS {0.15f*cscale*wirescale}
Cw_ti12 ti12 VSS {0.15f*cscale*wirescale}
Cw_ti13 ti13 VSS {0.15f*cscale*wirescale}
Cw_ti14 ti14 VSS {0.15f*cscale*wirescale}
Cw_ti15 ti15 VSS {0.15f*cscale*wirescale}
Cw_tq0 tq0 VSS {0.15f*cscale*wirescale}
Cw_tq1 tq1 VSS {0.15f*cscale*wirescale}
Cw_tq2 tq2 VSS {0.15f*cscale*wirescale}
Cw_tq3 tq3 VSS {0.15f*cscale*wirescale}
Cw_tq4 tq4 VSS {0.15f*cscale*wirescale}
Cw_tq5 tq5 VSS {0.15f*cscale*wirescale}
Cw_tq6 tq6 VSS {0.15f*cscale*wirescale}
Cw_tq7 tq7 VSS {0.15f*cscale*wirescale}
Cw_tq8 tq8 VSS {0.15f*cscale*wirescale}
Cw_tq9 tq9 VSS {0.15f*cscale*wirescale}
Cw_tq10 tq10 VSS {0.15f*cscale*wirescale}
Cw_tq11 tq11 VSS {0.15f*cscale*wirescale}
Cw_tq12 tq12 VSS {0.15f*cscale*wirescale}
Cw_tq13 tq13 VSS {0.15f*cscale*wirescale}
Cw_tq14 tq14 VSS {0.15f*cscale*wirescale}
Cw_tq15 tq15 VSS {0.15f*cscale*wirescale}
.ends rx_dqs_spine
