* rx_term -- the receiver's termination on the far die: 50 ohm from the pad to VSS
* Ports: pad VSS.
* Topology: one resistor pad-VSS and the pad net's estimated wire load.  It sits behind the far
* ch_end (120 fF pad and ESD, 40 fF microbump) and in parallel with the rx_amp input.
* Interface figures (schematic, pre-layout): DC high level at the pad VDD*50/(40 + 60 + 2 + 50)
* = 0.230 V at tt (40 ohm driver, 60 ohm line, 1 ohm in each ch_end), 0.216 V at ss, 0.243 V at ff
* (far-end 99th-percentile level in the driver's PRBS bench).
* Value: R = 50 ohm -> the low-impedance termination of an RC-dominant line widens the channel's
* bandwidth at the cost of swing ("Design of High-Density Power-Efficient Transceiver for
* Next-Generation HBM", Chapter 5.2.2); 50 ohm with the 40 ohm driver keeps about a third of VDD at
* the receiver -> {50*rscale} (40 to 60 ohm over the corners' rscale).
* Wire load: the pad net, 0.15 fF x cscale x wirescale.
* In a sign-off run: the settled levels at the receiver's pad in the lane's characterisation, at
* each corner with the run that printed them: docs/datasheet.md (per-block characterisation).

.subckt rx_term pad VSS
Rterm pad VSS {50*rscale}
Cw_pad pad VSS {0.15f*cscale*wirescale}
.ends rx_term
