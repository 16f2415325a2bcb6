# rx_pcpd: charge carried by the current source's drain node

What: the first two versions of the detector put a large systematic offset into the null, of a size
that scales with the node capacitance, the voltage swing and the current (so with the corner):
- Version 1: one pmos_rvt tail switched by the window (gate low while dqs_i is high, delayed), a
  steering pair switched by dq alone. Tt, cal 8, 16-instance bench: up stayed 0 from delta -20 ps to
  +10 ps and was 1 at +20 ps, so the null sat between +10 and +20 ps. About 9 ps of that was a replica
  chain that was too long. The rest came from the tail's drain node t (about 0.45 fF with its wire
  estimate). Outside the window it fell to about 0.2 V through the steering device that was still on.
  Inside the window it sat at about 0.445 V, the Vsg of the steering device at the tail current.
  At every window start the tail first recharged t, out of the "before" capacitor's share. At every
  end t discharged into the "after" capacitor. That is about 2 x 0.45 fF x 0.24 V, roughly 4 ps of
  null at tt.
- Version 2: steering gated by NANDs (both branches off outside the window), tail still switched.
  t floated outside the window, but the steering devices (source near 0.445 V) turn off once their gate
  passes about 0.2 V, while the tail (source at VDD) turns off only at about 0.4 V. So at every window
  end the tail pumped t up to 0.62 V for about 3 ps, and the next window dumped that charge into its
  "before" capacitor: about 1 ps of null per ps of mismatch between the two turn-off instants.

Fix (the cell as committed): the tail is always on (gate at VSS) and its current is steered three
ways, to Cm, to Cp, or to VSS through a dump device. All three are pmos_lvt 2 fins from the same node
with their gates at 0 V when on, so t stays near 0.445 V whichever branch conducts. The dump opens one
NAND delay after the window closes (gd = NAND(gm, gp)). Charge that flows then is lost to VSS, not
moved from one capacitor to the other. The only remainder is the short overlap at the window start,
a fraction of a gate delay, and it scales like the replica chain. After the fix the null predicted
from the window and edge crossing times alone matched the measured null within 0.1 ps (tt). Cost:
the tail current flows all cycle, about 3 fJ per cycle at tt.
