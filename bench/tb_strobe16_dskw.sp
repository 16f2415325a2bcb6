* tb_strobe16_dskw -- the read deskew's delay by code: one rx_dskw at each of its 64 codes in turn,
* into one dqs_dist with the lane's clock-pin loads, in transistors.
*
* How to run: python3 -m catrak.strobe16 --corner C [--wirescale 2] (with the sixteen-bit deck,
* bench/tb_strobe16.sp; catrak.characterise runs it too, part bits16). The runner writes header.spice,
* cells.spice, standins.spice (as for tb_strobe16.sp) and codes.spice: the six code lines s0 .. s5
* as PWL sources stepping through codes 0, 1, ..., 63, one code every two strobe periods (333.3 ps),
* each change 10 ps long, starting 0.95 of a period after a dqs_i rising edge of the source (after
* the measured cki rising edge; code c is read on dqs_i's rising edge 2c + 1, edge 2c lets it
* settle).
*
* Set-up: dqs_i at rx_dskw's input is a bench PULSE source (0 to vdd, 20 ps edges, 6 GHz, first
*   rising edge at 100 ps) behind 50 ohm, standing in for a spine tap's edges (its linear 20 ps edge
*   is not a tap's: the model reads the table's delays against code 32's, and the deskew bench,
*   bench/tb_rx_dskw.sp, measures the cell behind a tap-like inverter pair), with a tap's 0.15 fF x
*   cscale x wirescale stub; rx_dskw xk -> dqs_dist xd -> cki, ckib with dqs_dist's design loads (3.5 / 2 fF
*   x cscale, as in tb_strobe16.sp). Both cells are their i phase only (rx_dskw_i1, dqs_dist_i1:
*   catrak.strobe16.phase_cell, as in tb_strobe16.sp). The first strobe period after a code change
*   lets the cell settle; the delay of that code is read on the next rising edge
*   (catrak/strobe16.py dskw_table). One cell at 64 codes in turn instead of 64 copies in one
*   deck: 122 devices over 130 periods against 7,808 over 6. The whole cells (both phases, 232
*   devices, 19.0 M device-iterations against 8.88 M) gave the same table within 0.049 ps at tt.
* Start: 0 V at every node (uic), as tb_strobe16.sp; code 0 is read on the second rising edge.
* Output: dskw.txt (wrdata): the input, the code lines and cki.

.include header.spice
.include cells.spice
.include standins.spice
.include codes.spice

Vdd vdd 0 {vdd}
Vsi si 0 PULSE(0 {vdd} 90p 20p 20p 63.333p 166.667p)
Rsi si ti 50
Cstubi ti 0 {0.15f*cscale*wirescale}
Xk ti oi s0 s1 s2 s3 s4 s5 vdd 0 rx_dskw_i1
Xd oi cki ckib vdd 0 dqs_dist_i1
Cck cki 0 {3.5f*cscale}
Cckb ckib 0 {2f*cscale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p 21420p 0 1p uic
linearize
wrdata dskw.txt v(ti) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(cki)
rusage all
quit
.endc
.end
