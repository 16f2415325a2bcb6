# Lane: the operating point of the whole transistor lane

**What.** With the transistor tx_ser8 and rx_dmx4 in the lane, their dividers' start state
(div2_q, xdiv2.mq, div4_q, xdiv4.mq low in each instance) was given as `.ic`. The transient's
operating point failed ("Transient op failed, timestep too small", gmin stepping failed), and the
node voltages at the failure were NaN from the TX supply network (xpdn) on.

**Cause.** ngspice holds `.ic` nodes through the operating point of the transient. Holding both
the master and the slave of each toggling flip-flop at 0 makes a state that the cross-coupled
inverters cannot reach, and the whole deck (one matrix with the supply network that sixteen
drivers share) did not converge around it. The same deck's plain `op` without the held nodes
converged at once.

**Fix.** The start state is a `.nodeset`: a guess that guides the operating point and is then
released. At tt the serialiser's first clk1g5 rising edge then lies at 210.8 ps, where the
serialiser's own bench (held state) put it (210.3 ps), and the lane checks every RTL launch
against the simulated clk1g5 edges, so a different start state stops the run rather than
passing unnoticed.

**Then the latches.** With the transistor rx_sa and rx_pcpd both in the lane, the operating point
failed again in the same way (dynamic gmin stepping, true gmin stepping and source stepping all
failed; more iterations and steps did not help). With either of them as its stand-in, it
converged. *Cause:* their NAND SR latches have a metastable DC point (q = qb, about 0.33 V), and
with three such latches and the serialisers' and demuxes' own the Newton start was too far off.
*Fix:* a `.nodeset` for one state of each latch (qe, qo and up low, their complements high): the
operating point then converged with dynamic gmin stepping at tt.

**Then ss.** At ss the operating point failed again, with every latch's state given. *Fix:* the
lane no longer asks for an operating point. It starts with `uic` from the dividers' and latches'
states, the TX supply network's capacitor nodes at vdd and the reference at its divider value
(everything else at 0 V); the first 2.5 ns, in which the bias settles, are left out of the
comparison, the eye and the energy. At ss the serialiser's first clk1g5 rising edge then lies at
260.0 ps, where its own bench put it (259.2 ps).

**Then the demuxes' reset.** rx_dmx4's dividers now take a reset from rx_rstsync
(notes/rx-framing-reset.md). The lane keeps the `uic` start above: the dividers' .ic stays (q and
mq low), and rx_rstsync's flip-flops start in reset (every storage node given, catrak.framing.sync_ic)
with the bench's asynchronous reset high from t = 0, so the dividers are held from the strobe's
first edges and released on a ckib falling edge after the bench's reset falls (T_ARST, 1.0 ns;
notes/rx-framing-reset.md). With it at 0.8 ns, in the lane's first 1.8 ns at ss the release came at
1.158 ns and clke first rose at 1.338 ns.
