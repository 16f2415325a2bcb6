* standin_rx_dqs_spine -- a BENCH STAND-IN for cells/rx_dqs_spine.sp (the strobe's distribution),
* used by catrak/strobe16.py only while the project has no rx_dqs_spine cell: the bench includes it
* when the netlist it simulates defines no subcircuit rx_dqs_spine, and prints strobe16.standin_spine
* = 1 then. Not a design: the rstfan bench's spine stand-in (bench/tb_rx_rstfan.sp) on each phase.
*   dqs_i (dqs_q) -> pre-driver lvt 30n/39p -> driver lvt 102n/114p (three times rx_dline's output
*   stage, as the rstfan bench's) -> root ri (rq) -> minimum-width M6 both ways (11.9 ohm/um,
*   0.176 fF/um, the kit flow's layer RC table), 5 um to the first tap then 10 um, pi sections,
*   R x rscale, C x cscale x wirescale; each tap ti<k> (tq<k>) behind a stub of 0.15 fF x cscale x
*   wirescale. Bit k's tap 5 + 10 (7 - k) um from the root for k <= 7, 5 + 10 (k - 8) um for k >= 8.
* Ports as shared by the design: dqs_i dqs_q ti0..ti15 tq0..tq15 VDD VSS.
.subckt rx_dqs_spine dqs_i dqs_q ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9 ti10 ti11 ti12 ti13 ti14 ti15 tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 VDD VSS
* phase i
Npdi_p pdi dqs_i VDD VDD pmos_lvt nfin=39 l=21n
Npdi_n pdi dqs_i VSS VSS nmos_lvt nfin=30 l=21n
Ndri_p ri pdi VDD VDD pmos_lvt nfin=114 l=21n
Ndri_n ri pdi VSS VSS nmos_lvt nfin=102 l=21n
Cw_pdi pdi VSS {0.15f*cscale*wirescale}
Rsil1 ri ti7 {11.9*5*rscale}
Csil1a ri VSS {0.176f*2.5*cscale*wirescale}
Csil1b ti7 VSS {0.176f*2.5*cscale*wirescale}
Rsil2 ti7 ti6 {11.9*10*rscale}
Csil2a ti7 VSS {0.176f*5*cscale*wirescale}
Csil2b ti6 VSS {0.176f*5*cscale*wirescale}
Rsil3 ti6 ti5 {11.9*10*rscale}
Csil3a ti6 VSS {0.176f*5*cscale*wirescale}
Csil3b ti5 VSS {0.176f*5*cscale*wirescale}
Rsil4 ti5 ti4 {11.9*10*rscale}
Csil4a ti5 VSS {0.176f*5*cscale*wirescale}
Csil4b ti4 VSS {0.176f*5*cscale*wirescale}
Rsil5 ti4 ti3 {11.9*10*rscale}
Csil5a ti4 VSS {0.176f*5*cscale*wirescale}
Csil5b ti3 VSS {0.176f*5*cscale*wirescale}
Rsil6 ti3 ti2 {11.9*10*rscale}
Csil6a ti3 VSS {0.176f*5*cscale*wirescale}
Csil6b ti2 VSS {0.176f*5*cscale*wirescale}
Rsil7 ti2 ti1 {11.9*10*rscale}
Csil7a ti2 VSS {0.176f*5*cscale*wirescale}
Csil7b ti1 VSS {0.176f*5*cscale*wirescale}
Rsil8 ti1 ti0 {11.9*10*rscale}
Csil8a ti1 VSS {0.176f*5*cscale*wirescale}
Csil8b ti0 VSS {0.176f*5*cscale*wirescale}
Rsir1 ri ti8 {11.9*5*rscale}
Csir1a ri VSS {0.176f*2.5*cscale*wirescale}
Csir1b ti8 VSS {0.176f*2.5*cscale*wirescale}
Rsir2 ti8 ti9 {11.9*10*rscale}
Csir2a ti8 VSS {0.176f*5*cscale*wirescale}
Csir2b ti9 VSS {0.176f*5*cscale*wirescale}
Rsir3 ti9 ti10 {11.9*10*rscale}
Csir3a ti9 VSS {0.176f*5*cscale*wirescale}
Csir3b ti10 VSS {0.176f*5*cscale*wirescale}
Rsir4 ti10 ti11 {11.9*10*rscale}
Csir4a ti10 VSS {0.176f*5*cscale*wirescale}
Csir4b ti11 VSS {0.176f*5*cscale*wirescale}
Rsir5 ti11 ti12 {11.9*10*rscale}
Csir5a ti11 VSS {0.176f*5*cscale*wirescale}
Csir5b ti12 VSS {0.176f*5*cscale*wirescale}
Rsir6 ti12 ti13 {11.9*10*rscale}
Csir6a ti12 VSS {0.176f*5*cscale*wirescale}
Csir6b ti13 VSS {0.176f*5*cscale*wirescale}
Rsir7 ti13 ti14 {11.9*10*rscale}
Csir7a ti13 VSS {0.176f*5*cscale*wirescale}
Csir7b ti14 VSS {0.176f*5*cscale*wirescale}
Rsir8 ti14 ti15 {11.9*10*rscale}
Csir8a ti14 VSS {0.176f*5*cscale*wirescale}
Csir8b ti15 VSS {0.176f*5*cscale*wirescale}
Cstubi0 ti0 VSS {0.15f*cscale*wirescale}
Cstubi1 ti1 VSS {0.15f*cscale*wirescale}
Cstubi2 ti2 VSS {0.15f*cscale*wirescale}
Cstubi3 ti3 VSS {0.15f*cscale*wirescale}
Cstubi4 ti4 VSS {0.15f*cscale*wirescale}
Cstubi5 ti5 VSS {0.15f*cscale*wirescale}
Cstubi6 ti6 VSS {0.15f*cscale*wirescale}
Cstubi7 ti7 VSS {0.15f*cscale*wirescale}
Cstubi8 ti8 VSS {0.15f*cscale*wirescale}
Cstubi9 ti9 VSS {0.15f*cscale*wirescale}
Cstubi10 ti10 VSS {0.15f*cscale*wirescale}
Cstubi11 ti11 VSS {0.15f*cscale*wirescale}
Cstubi12 ti12 VSS {0.15f*cscale*wirescale}
Cstubi13 ti13 VSS {0.15f*cscale*wirescale}
Cstubi14 ti14 VSS {0.15f*cscale*wirescale}
Cstubi15 ti15 VSS {0.15f*cscale*wirescale}
* phase q
Npdq_p pdq dqs_q VDD VDD pmos_lvt nfin=39 l=21n
Npdq_n pdq dqs_q VSS VSS nmos_lvt nfin=30 l=21n
Ndrq_p rq pdq VDD VDD pmos_lvt nfin=114 l=21n
Ndrq_n rq pdq VSS VSS nmos_lvt nfin=102 l=21n
Cw_pdq pdq VSS {0.15f*cscale*wirescale}
Rsql1 rq tq7 {11.9*5*rscale}
Csql1a rq VSS {0.176f*2.5*cscale*wirescale}
Csql1b tq7 VSS {0.176f*2.5*cscale*wirescale}
Rsql2 tq7 tq6 {11.9*10*rscale}
Csql2a tq7 VSS {0.176f*5*cscale*wirescale}
Csql2b tq6 VSS {0.176f*5*cscale*wirescale}
Rsql3 tq6 tq5 {11.9*10*rscale}
Csql3a tq6 VSS {0.176f*5*cscale*wirescale}
Csql3b tq5 VSS {0.176f*5*cscale*wirescale}
Rsql4 tq5 tq4 {11.9*10*rscale}
Csql4a tq5 VSS {0.176f*5*cscale*wirescale}
Csql4b tq4 VSS {0.176f*5*cscale*wirescale}
Rsql5 tq4 tq3 {11.9*10*rscale}
Csql5a tq4 VSS {0.176f*5*cscale*wirescale}
Csql5b tq3 VSS {0.176f*5*cscale*wirescale}
Rsql6 tq3 tq2 {11.9*10*rscale}
Csql6a tq3 VSS {0.176f*5*cscale*wirescale}
Csql6b tq2 VSS {0.176f*5*cscale*wirescale}
Rsql7 tq2 tq1 {11.9*10*rscale}
Csql7a tq2 VSS {0.176f*5*cscale*wirescale}
Csql7b tq1 VSS {0.176f*5*cscale*wirescale}
Rsql8 tq1 tq0 {11.9*10*rscale}
Csql8a tq1 VSS {0.176f*5*cscale*wirescale}
Csql8b tq0 VSS {0.176f*5*cscale*wirescale}
Rsqr1 rq tq8 {11.9*5*rscale}
Csqr1a rq VSS {0.176f*2.5*cscale*wirescale}
Csqr1b tq8 VSS {0.176f*2.5*cscale*wirescale}
Rsqr2 tq8 tq9 {11.9*10*rscale}
Csqr2a tq8 VSS {0.176f*5*cscale*wirescale}
Csqr2b tq9 VSS {0.176f*5*cscale*wirescale}
Rsqr3 tq9 tq10 {11.9*10*rscale}
Csqr3a tq9 VSS {0.176f*5*cscale*wirescale}
Csqr3b tq10 VSS {0.176f*5*cscale*wirescale}
Rsqr4 tq10 tq11 {11.9*10*rscale}
Csqr4a tq10 VSS {0.176f*5*cscale*wirescale}
Csqr4b tq11 VSS {0.176f*5*cscale*wirescale}
Rsqr5 tq11 tq12 {11.9*10*rscale}
Csqr5a tq11 VSS {0.176f*5*cscale*wirescale}
Csqr5b tq12 VSS {0.176f*5*cscale*wirescale}
Rsqr6 tq12 tq13 {11.9*10*rscale}
Csqr6a tq12 VSS {0.176f*5*cscale*wirescale}
Csqr6b tq13 VSS {0.176f*5*cscale*wirescale}
Rsqr7 tq13 tq14 {11.9*10*rscale}
Csqr7a tq13 VSS {0.176f*5*cscale*wirescale}
Csqr7b tq14 VSS {0.176f*5*cscale*wirescale}
Rsqr8 tq14 tq15 {11.9*10*rscale}
Csqr8a tq14 VSS {0.176f*5*cscale*wirescale}
Csqr8b tq15 VSS {0.176f*5*cscale*wirescale}
Cstubq0 tq0 VSS {0.15f*cscale*wirescale}
Cstubq1 tq1 VSS {0.15f*cscale*wirescale}
Cstubq2 tq2 VSS {0.15f*cscale*wirescale}
Cstubq3 tq3 VSS {0.15f*cscale*wirescale}
Cstubq4 tq4 VSS {0.15f*cscale*wirescale}
Cstubq5 tq5 VSS {0.15f*cscale*wirescale}
Cstubq6 tq6 VSS {0.15f*cscale*wirescale}
Cstubq7 tq7 VSS {0.15f*cscale*wirescale}
Cstubq8 tq8 VSS {0.15f*cscale*wirescale}
Cstubq9 tq9 VSS {0.15f*cscale*wirescale}
Cstubq10 tq10 VSS {0.15f*cscale*wirescale}
Cstubq11 tq11 VSS {0.15f*cscale*wirescale}
Cstubq12 tq12 VSS {0.15f*cscale*wirescale}
Cstubq13 tq13 VSS {0.15f*cscale*wirescale}
Cstubq14 tq14 VSS {0.15f*cscale*wirescale}
Cstubq15 tq15 VSS {0.15f*cscale*wirescale}
.ends rx_dqs_spine
