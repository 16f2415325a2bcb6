* ch_end -- one end of the Catrak channel: die pad with its ESD, the microbump, and the link between
* Ports: die line.  die = the driver's pad (TX end) or the receiver's pad (RX end); line = the
* interposer line (ch_line3mm) side.  Reference: node 0, the interposer ground planes under the bump field.
* Used at both ends of the channel. Pre-layout channel model; C are {x*cscale}, R are {x*rscale}.
*
* Topology:   die --+-- Rvia -- Lbump --+-- line
*                   |                    |
*                 Cpad                 Cbump
*                   |                    |
*                   0                    0
*
* Values and reasons
*   Cpad  = 120 fF  the die pad and its ESD diodes (junction capacitance at the 0-0.55 V signal levels;
*                   the diodes do not conduct inside the rails), on the die side, as the lane states.
*   Cbump =  40 fF  the microbump with the interposer landing pad and the via stack down to the
*                   stripline layer, on the line side, as the lane states.
*   Rvia  = 1.0 ohm the die's pad-to-top-metal via stack (about 0.5 ohm), the microbump itself
*                   (copper pillar and solder cap, about 0.02 ohm) and the interposer's via stack through
*                   the upper ground plane to the signal layer (about 0.5 ohm).
*   Lbump =  15 pH  a 20 um tall, 25 um wide microbump with a ground bump at 55 um pitch: about 10 pH
*                   (scaling the 40 pH of a 100 um tall copper pillar in the co-design paper's Section II.A
*                   with height), plus about 5 pH for the two via stacks.
*   At 6 GHz omega*Lbump = 0.57 ohm and Rvia = 1 ohm, both small against the driver's 40 ohm; the
*   Lbump-Cbump resonance is at 205 GHz, far out of band.  The pad capacitance is what matters: with
*   40 ohm it is a 4.8 ps time constant at the driver, and with 50 ohm at the receiver 6 ps
*   (co-design paper, Section IV: the pad's C times the termination sets the rise-time budget).
*
* References: "Co-design of CML IO and Interposer Channel for Low Area and Power Signaling"
* (M. W. Chaudhary, A. Heinig), Section II.A (copper pillars: capacitance and inductance of a bump)
* and Section IV (pad capacitance in the rise-time budget).

.subckt ch_end die line
Cpad die 0 {120f*cscale}
Rvia die mid {1.0*rscale}
Lbump mid line 15p
Cbump line 0 {40f*cscale}
.ends ch_end
