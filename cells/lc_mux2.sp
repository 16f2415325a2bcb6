* lc_mux2 -- static 2:1 multiplexer, non-inverting, leaf cell of tx_ser8
* Ports: a b s y VDD VSS.  y = a while s is low; y = b while s is HIGH.
*
* Topology (all devices lvt, 1 fin)
*   select split: sc = not s (inverter); st = s through an always-on TG (NMOS gate at VDD, PMOS gate at
*   VSS) of about the inverter's delay, so that sc and st cross together.
*   ai = not a, bi = not b (input inverters); TG ai -> m on while s is low (NMOS gate sc, PMOS gate st);
*   TG bi -> m on while s is high (NMOS gate st, PMOS gate sc); y = not m.
*
* Interface (estimated from fins): a, b 0.11 fF each; s 0.11 fF of gate plus the always-on TG's
*   diffusion; y a 1-fin inverter output.
*
* Sizes: every device 1 fin (minimum); lvt (see lc_dff).  tx_ser8 re-times each input so that it
*   changes only in the half period when it is not selected: y's edges then follow s.
*
* Simulated (only inside bench/tb_tx_ser8.sp, tt/ss/ff): the 1.5, 3 and 6 GHz mux stages, 0 bit errors.
*   In the last stage (s = the 6 GHz clock) the 1010 pulses at dout were 83.12/83.48 ps high/low at tt
*   (83.72/83.11 ss, 83.00/83.62 ff) while the clock's two half periods differ by 2.9 ps at tt: the
*   muxes and buffers add under 0.7 ps of pulse-width distortion.
* Not done: not characterised on its own; no mismatch run.

.subckt lc_mux2 a b s y VDD VSS
* select splitter: sc = not s through an inverter, st = s through an always-on
* transmission gate of matching delay, so that st and sc cross together
Nscp sc s VDD VDD pmos_lvt nfin=1 l=21n
Nscn sc s VSS VSS nmos_lvt nfin=1 l=21n
Nstn st VDD s VSS nmos_lvt nfin=1 l=21n
Nstp st VSS s VDD pmos_lvt nfin=1 l=21n
* data inverters
Nap ai a VDD VDD pmos_lvt nfin=1 l=21n
Nan ai a VSS VSS nmos_lvt nfin=1 l=21n
Nbp bi b VDD VDD pmos_lvt nfin=1 l=21n
Nbn bi b VSS VSS nmos_lvt nfin=1 l=21n
* transmission gates: a while s = 0, b while s = 1
Ntan m sc ai VSS nmos_lvt nfin=1 l=21n
Ntap m st ai VDD pmos_lvt nfin=1 l=21n
Ntbn m st bi VSS nmos_lvt nfin=1 l=21n
Ntbp m sc bi VDD pmos_lvt nfin=1 l=21n
* output inverter
Nyp y m VDD VDD pmos_lvt nfin=1 l=21n
Nyn y m VSS VSS nmos_lvt nfin=1 l=21n
Cw_sc sc VSS {0.15f*cscale*wirescale}
Cw_st st VSS {0.15f*cscale*wirescale}
Cw_ai ai VSS {0.15f*cscale*wirescale}
Cw_bi bi VSS {0.15f*cscale*wirescale}
Cw_m m VSS {0.15f*cscale*wirescale}
Cw_y y VSS {0.15f*cscale*wirescale}
.ends lc_mux2
