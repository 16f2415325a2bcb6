# rx_dline: sweeping all 128 codes in one transient

*This note is of the cell before notes/rx_dline-live-step.md (cb<b> lines from 1n/1p inverters, bit 0 on d31). The sweep on today's cell, its lines and its settle estimate: notes/rx_dline-interleaved-table.md.*

What failed (the first version of the dline bench, catrak/dline.py, tt, by hand):

1. The run stopped with "dqs_i: delay jumps by 46.0 ps at edge 82: an edge was lost or added".
   No edge was lost: the count of dqs_i edges matched the clock's. The edges that are inside the
   line while its code switches are pushed by the switch: enabling a unit connects its capacitor
   (held at VSS) to a chain node that may be high or in mid-transition. One such edge came out
   46 ps early at the 63 -> 64 switch, when 64 units switch at once. The check that pairs the
   k-th output edge with the k-th clock edge rejected every delay jump of a quarter period or more.
2. With the switch times planned from a linear estimate of each edge's arrival along the line,
   the window check failed at code 32 ("bit 5's lines settled only 8.3 ps before its edge
   reached c0"). The estimate for bit 5's lines was too short: cb5 (64 gate fins on one 1n/1p
   inverter) needs about 100 ps at tt to come within 5 % of its rail.
3. A first settle criterion (within 2 % of vdd) was never met on some lines: an enabled bit's
   cb<b> line bounces by up to 3 % of vdd (21 mV at tt) as every edge passes the PMOS switches
   it gates. This is the line's steady state, with a static code too. It is not an unsettled line.

Cause and fix:

1. The measured edge of each code never shares the line with a switch. Only it must be clean.
   The pairing check now fails a jump of half a period or more. A lost edge makes a jump of a
   whole period. An added edge splits a period, and one part is at most half a period. A pushed
   edge of tens of ps passes.
2. Arrivals are estimated from the fixed-code runs at codes 0 and 127 and the unit placement read
   from the netlist. Each stage's delay moves as (enabled share of its node's unit fins) ** 1.12.
   The power is fitted to the tt sweep and checked on the ss sweep: it leaves -1.1..+1.4 ps (tt)
   and -2.7..+1.8 ps (ss) of error at the saved nodes. A linear share left -8.0 ps (tt) and
   -14.1 ps (ss). The allowance is 6 % of the code's part plus 3 ps. Each bit's settle time is
   4 + 0.45 x (fins on cb<b>) stages of the code-0 line. Measured at tt, within 5 %, cb0..cb6 took
   15, 16, 23, 35, 57, 100 and 143 ps; the estimate gives 18, 21, 28, 41, 67, 119 and 224 ps. A
   code whose window still fails its check is measured again in a repair sweep with three times
   the margins, and if that fails the run fails.
3. Settled is within 5 % of vdd of the rail, above the 3 % bounce.

Checks of the sweep against fixed-code runs (static code, the same bench circuit, edge 6):
- tt, the first working version: 14 codes (0, 1, 4, 8, 16, 32, 33, 64, 65, 96, 112, 120, 126,
  127). The largest |sweep - fixed| was 0.026 ps, of both signs. At code 1 (-0.021 ps) the
  difference was already present at d16, before the only node that the 0 -> 1 switch changes, so
  it is the integration's time grid (the two decks take different time steps) and no memory of
  the switch. Identical decks on the old and merged cell netlists agreed within 0.0001 ps.
- ss, the final version (signoff sim): 14 codes (0, 1, 2, 4, 8, 16, 32, 64, 65, 94, 96, 108, 126,
  127). The largest |sweep - fixed| was 0.043 ps (code 96), and the others were at most 0.022 ps
  (code 127), of both signs. At tt, code 96 was also the largest (+0.026 ps), with the other sign.
  The larger switches (31 -> 32, 63 -> 64) agreed within 0.006 ps.
- Every run compares its own codes 0 and 127 with its fixed-code runs. The bench fails beyond
  0.1 ps. Final runs (signoff sim, 19 Dec 2026 08:45 to 09:02 UTC): tt -0.002 and +0.009 ps,
  ss +0.001 and -0.022 ps, ff -0.004 and -0.001 ps. Wall time with 2 ngspice: 326 s tt, 197 s
  ss and 211 s ff. The machine was shared, with a load average of 8 to 12 on 8 cores.
- The time step: the fixed-code deck at code 1 (tt) with a 0.5 ps maximum step gave every dqs_i
  edge 0.52 ps earlier than with 1 ps (0.36 % of the delay). The bench runs at 1 ps, like every
  other ASAP7 deck here. Its absolute delays carry that bias. Steps of 1 to 3 ps carry about
  0.36 % of themselves.
