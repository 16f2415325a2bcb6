# pdn_tx: the signal return went through the interposer grid

**What.** The first pdn_tx had the same interposer grid (40 mohm, 60 pH) in VSS as in VDD. With
sixteen tx_drv switching PRBS7, the die's VSS bounced by up to 353 mV against the channel's
ground, and VDD fell to 0.39 V against that ground, although VDD-VSS drooped by only 18 mV.

**Cause.** The channel's ground (node 0) is the stripline's two planes, and they are the
interposer's VSS right under the bump field. Putting the interposer grid between them and the
die's VSS sent every pad edge's return current (tens of mA in about 10 ps, all sixteen edges
aligned) through 60 pH: L di/dt of several hundred mV.

**Fix.** VSS now reaches the planes through its six microbumps and the die grid only (3.3 + 30
mohm, 3 + 5 pH). The interposer grid stays in VDD. The rails now move against the interposer
ground by -100/+84 mV in spikes a few ps wide, and driver 0's far-end eye is 180 mV with its
neighbours switching.
