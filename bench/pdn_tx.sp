* pdn_tx -- the bump and grid network that the 16 DQ drivers and the strobe driver share
* Ports: vdd_src vss_src VDD VSS.  vdd_src/vss_src: the interposer's supply at its supply via field
* (an ideal source there stands for the interposer's and package's own decoupling); VDD/VSS: the die's
* driver rails.  Pre-layout model; R are {x*rscale}, C are {x*cscale}, L not scaled.
*
* Topology
*   vdd_src - R_grid,i - L_grid,i - R_bumps - L_bumps - R_grid,d - L_grid,d - VDD
*   vss_src -                       R_bumps - L_bumps - R_grid,d - L_grid,d - VSS
*   VDD - C_dec - ESR - VSS at the drivers.
*   VSS has no interposer grid: the stripline's two ground planes are the interposer's VSS and the
*   reference of the signal (node 0 of the channel cells) right under the bump field, so the
*   benches tie vss_src to that ground.
*
* Load it is sized for: 17 drivers (16 DQ + strobe), each 4.6 mA DC when it drives high into
* 40 + 60 + 2 + 50 ohm at tt (6.1 mA at ff, where the line and termination are 20 % lower):
* 79 mA at tt, 104 mA at ff with all high; a PRBS average of 3.2 mA a driver (50.7 mA for 16, tt);
* edge peaks of 12 mA a driver at tt (15.7 mA at ff) from the pre-driver and the pad charge.
*
* Values and reasons
*   R_grid,i = 40 mohm, L_grid,i = 60 pH: about 1.5 mm of interposer power mesh between the supply
*            via field and the slice's bumps, over the ground planes (wide, so low R; the loop over
*            the planes is about 40 pH/mm for a mesh of this width)
*   R_bumps = 3.3 mohm, L_bumps = 3 pH: six microbumps per rail in parallel (one VDD and one VSS bump
*            for about three drivers), each about 20 mohm (solder and intermetallic) and 12 pH
*            (20 um tall; the co-design paper's Section II.A gives 40 pH for a 100 um pillar); their
*            mutual inductance raises the parallel 2 pH to about 3 pH
*   R_grid,d = 30 mohm, L_grid,d = 5 pH: the die's top-metal mesh from the bumps along the row of
*            17 drivers (about 0.5 mm)
*   C_dec = 400 pF with ESR = 0.1 ohm: on-die MOS decoupling beside the drivers (about 0.02 mm2 at
*            20 fF/um2); the ESR is the MOS fingers' channel and the local grid.  Chosen from the loop
*            L (76 pH, both rails) and C: resonance at 0.91 GHz, peak |Z| 0.97 ohm seen from the
*            drivers, 0.12 ohm at 6 GHz.  A first choice of 200 pF with 0.25 ohm had 1.17 ohm peak and a
*            20 mV worst droop; 400 pF with 0.25 ohm still spiked 17 mV through the ESR at each edge.
*   DC drop (both rails, 79 mA all high at tt): 79 mA x (73.3 + 33.3 mohm) = 8.4 mV (1.2 % of VDD).
*
* Measured in the scratch bench (pre-layout, schematic, tt): 16 tx_drv on this network, each with
* its PRBS7 (shifted 9 bits a driver, 12 Gb/s, 140 bits, 11.9 ns), lines three to a ch_line3mm with
* ch_end at both ends and rx_term:
*          supply current   VDD-VSS droop       rails against the      driver 0's far-end eye
*          mean / peak      mean / worst        interposer ground      (both neighbours switching)
*   tt     50.7 / 59.6 mA   4.1 / 11.6 mV       -100 / +84 mV          180 mV / 0.88 UI
*   ss     42.2 / 48.6 mA   4.2 /  8.4 mV        -58 / +53 mV          123 mV / 0.79 UI
*   ff     61.4 / 74.2 mA   3.8 / 16.8 mV       -144 / +112 mV         218 mV / 0.92 UI
*   Worst droop 1.7 % of VDD at tt, 2.3 % at ff; worst overshoot +3.8 mV at tt.  The rails move
*   together against the interposer ground in spikes a few ps wide at the synchronous edges (L di/dt
*   of the VSS bumps and die grid); the lines' low-pass filtering keeps them out of the far-end eye.
*
* References: "Co-design of CML IO and Interposer Channel for Low Area and Power Signaling"
* (M. W. Chaudhary, A. Heinig), Section II.A (inductance and capacitance of a copper pillar, by height).

.subckt pdn_tx vdd_src vss_src VDD VSS
* VDD rail: interposer grid, microbumps (six in parallel), die grid
Rgi_v vdd_src v1 {40m*rscale}
Lgi_v v1 v2 60p
Rbp_v v2 v3 {3.3m*rscale}
Lbp_v v3 v4 3p
Rgd_v v4 v5 {30m*rscale}
Lgd_v v5 VDD 5p
* VSS rail: microbumps (six in parallel) and die grid; the interposer planes are the reference
Rbp_s vss_src s3 {3.3m*rscale}
Lbp_s s3 s4 3p
Rgd_s s4 s5 {30m*rscale}
Lgd_s s5 VSS 5p
* on-die decoupling at the drivers, with its ESR
Cdec VDD dc1 {400p*cscale}
Resr dc1 VSS {0.1*rscale}
.ends pdn_tx
