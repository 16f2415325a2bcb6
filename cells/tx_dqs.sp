* tx_dqs -- strobe transmitter of one Catrak lane: the forwarded 1010 strobe at 12 Gb/s (a 6 GHz clock
* on the line) from the TX clock clk6g, built as tx_ser8's clock path and last 2:1 stage with their
* data inputs tied to the strobe's pattern, so that clk6g to dout is the data serialiser's own path.
* Ports: clk6g dout VDD VSS.
*
* Topology (cells/tx_ser8.sp, the parts that set the clock-to-dout delay and its loads, unchanged)
*   clocks: clk6g -> c6n (inv, 2 fins) -> c6 (inv, 4 fins) -> c6b (inv, 2 fins), as in tx_ser8.
*   div2: lc_dff toggling on c6 rising (d = qb) with its c3 / c3b inverters, as in tx_ser8. The strobe
*     needs no divided clock; the divider stays because its clock pins are part of c6's load
*     (6 of c6's 16 fins), and it toggles so that its gates' charge on c6 is that of the data
*     serialiser's divider edge for edge.
*   stage 3 (select c6, 6 GHz): pe (= d0 d2 d4 d6 of the data serialiser, all 1 for the strobe)
*     through a latch open while c6 is low (s3b, selected while c6 is high); po (= d1 d3 d5 d7, all 0)
*     through a flop of two latches (s3x, s3a, selected while c6 is low) -> lc_mux2 -> y3 -> two
*     inverters -> dout. With constant pe = VDD and po = VSS the latches hold 1 and 0, and the mux's
*     select edges alone make dout: high while c6 is high (d0 = 1 first), low while it is low.
*   Left out against tx_ser8 fed 1010: div4, clk1g5, stage 1 (four latches, four flops, four muxes)
*     and stage 2 (two latches, two flops, two muxes). None of them sits on clk6g, c6, c6b or y3:
*     stage 2 is clocked by c3 / c3b and only drives pe / po, whose levels do not change in 1010.
*   Devices: 84 (tx_ser8: 388).
*
* Interface
*   clk6g: full-swing 6 GHz from a kit BUFx4, the same net as the data serialiser's clk6g in the lane;
*     input: tx_ser8's c6n inverter (2 fins), the same load.
*   dout: to tx_drv's input (1.43 fF at tt), the same output inverters (2 and 4 fins) as tx_ser8.
*   Start state (no reset): .ic v(X.div2_q)=0 v(X.xdiv2.mq)=0 for an instance X, as in tx_ser8.
*   Match: the lane's TX timing deck (catrak/lane.py, tx_timing_deck) drives tx_ser8 fed 1010 and this
*     cell from the same clock buffer at the lane's corner and prints dqs_tx_minus_dq_tx_ps, the
*     mean of this cell's dout crossings minus tx_ser8's (both edges, modulo the UI); the lane bench
*     prints it at every corner it runs.
*
* Sizes: every device and wire load is tx_ser8's own (see its header for the fan-out of each); the
*   inputs of the three stage-3 latches are tied to the rails, where tx_ser8 drives them from its
*   stage-2 muxes (an input inverter's gate either way).
* In a sign-off run: the lane's TX timing deck's dqs_tx_minus_dq_tx figures and this block's energy,
* at each corner with the run that printed them: docs/datasheet.md (per-block characterisation,
* energy by block).
*
.subckt tx_dqs clk6g dout VDD VSS
* ---- 6 GHz clock buffer: c6 (in phase with clk6g), c6b = not c6
Nca_p c6n clk6g VDD VDD pmos_lvt nfin=2 l=21n
Nca_n c6n clk6g VSS VSS nmos_lvt nfin=2 l=21n
Ncb_p c6 c6n VDD VDD pmos_lvt nfin=4 l=21n
Ncb_n c6 c6n VSS VSS nmos_lvt nfin=4 l=21n
Ncc_p c6b c6 VDD VDD pmos_lvt nfin=2 l=21n
Ncc_n c6b c6 VSS VSS nmos_lvt nfin=2 l=21n
* ---- divide by 2: c6's load as in tx_ser8 (start state by .ic on div2_q, xdiv2.mq)
Xdiv2 div2_qb c6 div2_q div2_qb VDD VSS lc_dff
Ncd_p c3 div2_qb VDD VDD pmos_lvt nfin=3 l=21n
Ncd_n c3 div2_qb VSS VSS nmos_lvt nfin=3 l=21n
Nce_p c3b c3 VDD VDD pmos_lvt nfin=2 l=21n
Nce_n c3b c3 VSS VSS nmos_lvt nfin=2 l=21n
* ---- stage 3 (select c6): pe = 1 through a latch open while c6 is low (selected while c6 is high),
*      po = 0 through a flop of two latches (selected while c6 is low)
Xs3lb VDD c6b s3b VDD VSS lc_latch
Xs3lx VSS c6b s3x VDD VSS lc_latch
Xs3la s3x c6 s3a VDD VSS lc_latch
Xs3m s3a s3b c6 y3 VDD VSS lc_mux2
* ---- output buffer to the pre-driver
Noi_p y3b y3 VDD VDD pmos_lvt nfin=2 l=21n
Noi_n y3b y3 VSS VSS nmos_lvt nfin=2 l=21n
Noj_p dout y3b VDD VDD pmos_lvt nfin=4 l=21n
Noj_n dout y3b VSS VSS nmos_lvt nfin=4 l=21n
* ---- wire loads (tx_ser8's on the same nets)
Cw_c6n c6n VSS {0.15f*cscale*wirescale}
Cw_c6 c6 VSS {0.15f*cscale*wirescale}
Cw_c6b c6b VSS {0.15f*cscale*wirescale}
Cw_div2_q div2_q VSS {0.15f*cscale*wirescale}
Cw_div2_qb div2_qb VSS {0.15f*cscale*wirescale}
Cw_c3 c3 VSS {0.15f*cscale*wirescale}
Cw_c3b c3b VSS {0.15f*cscale*wirescale}
Cw_s3b s3b VSS {0.15f*cscale*wirescale}
Cw_s3a s3a VSS {0.15f*cscale*wirescale}
Cw_s3x s3x VSS {0.15f*cscale*wirescale}
Cw_y3 y3 VSS {0.15f*cscale*wirescale}
Cw_y3b y3b VSS {0.15f*cscale*wirescale}
Cw_dout dout VSS {0.15f*cscale*wirescale}
.ends tx_dqs
