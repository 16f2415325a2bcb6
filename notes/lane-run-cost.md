# Lane: the cost of a whole transistor lane run

**What.** A whole lane run (one ngspice, 316 bit times at tt) took about 2700 CPU s (8.5 CPU s a bit
with KLU at 1 ps), and CI runs four lane corners beside the other benches on eight cores: about an
hour a corner, against 25 minutes asked for.

**Cause.** Device evaluation: about 90 % of the time is the BSIM-CMG load of about 2350 devices
(both serialisers 776, the two demuxes 476, the delay line 407 after its identical units were merged,
four samplers 236 with the strobe amplifier's two dummies, 16 drivers 160, the kit buffers 96),
about 3.5 Newton iterations a time point, and the time points are set by the 1 ps maximum step.

**What was tried** (scratch decks in build/G, tt, the first 3 ns of the lane with KLU, against the
KLU 1 ps run as reference; cki edges compared after 0.8 ns):
| setting | iterations | cki, ckib, ckq against the reference | usable |
|---|---|---|---|
| KLU, max step 1 ps (reference) | 11930 | - | yes |
| reltol 3e-3 | 11316 (-5 %) | within 0.005 ps; outp - outn within 0.07 mV | not used: 5 % does not pay for a whole-run check |
| method gear | 12307 | +0.95 ps | no |
| max step 1.5 ps | 9138 (-23 %) | +0.53 to +0.65 ps | no |
| max step 2 ps, trtol 1 | 10939 (-8 %) | +0.6 to +0.74 ps (up to 1.2) | no |
So no time-step or tolerance setting keeps the clocks within 0.2 ps of the reference at a useful
saving; the error grows along the delay line's stages.

**Fix (what pays).** The compared bits are split over two parallel runs from the same start at two
PRBS7 phases (0 and 63 bits on), each comparing at least one whole period after settling (2 ns):
each run simulates about 164 bit times instead of 316, so the wall time halves at the same CPU per
bit; KLU; the delay line's merged units (part of its cell). The CPU per bit stays about 7 to 8 s at
tt; getting it toward 4 needs fewer devices in the blocks themselves (the serialisers and the
demuxes are the largest).

**The d_cosim bridge hung.** With the lane's RTL in d_cosim, a first top module with one 42-bit
output vector never finished: ngspice sat in the Icarus bridge's output loop (perf and gdb: 99.5 %
of the time in ivlng.so `step`), whose bit masks are 32 bits wide. The RTL top now has output
vectors of at most 32 bits (notes/lane-cosim-rtl.md).

**Settling at ss.** In the first ss run (code 85, 2.0 ns left out) the comparison found 4 errors in
136 bits, all four in the first demux word of the window, while the samplers' own decisions had none:
at ss the demuxes' first clkout rising edge after the start comes at 1.8 ns, so the first word read
after 2.0 ns holds bits captured while the strobe path was still starting. *Fix:* 2.5 ns are left out
(as in the first whole runs); the same run then compares 128 bits with 0 errors. Each run simulates
136 bits after that.

**Second round (fewer devices where the design allowed it).** Three changes, each a block or bench
a designer would draw this way anyway:
- The strobe transmitter is its own cell, tx_dqs (cells/tx_dqs.sp): tx_ser8's 6 GHz clock buffer,
  its divider (as c6's load) and its last 2:1 stage with the data inputs tied to the strobe's 1010,
  84 devices against the 388 of a whole tx_ser8 fed 1010. The lane's TX timing deck drives both from
  one clock buffer and prints dqs_tx_minus_dq_tx_*_ps: 0.041 / 0.051 / 0.037 ps at tt / ss / ff at
  worst (scratch runs of that deck; the lane prints it at every corner it runs).
- rx_dmx4 takes both clock phases from shared buffers and uses dynamic latches where a node is
  held for at most half a 1.5 GHz period: 144 devices an instance against 238
  (notes/rx_dmx4-device-count.md).
- Each run simulates 130 bit times after settling instead of 136: enough for 16 whole demux words
  (128 bits, one whole PRBS7 period) whatever the words' phase.
The other benches (model, sampler_mc, dline, logic, channel) run their simulators at a lower
priority (catrak.spice.behind_lane): sign-off runs every bench at every corner side by side, and
the lanes are its longest path.
Measured with `signoff sim signoff/catrak.toml lane --corner X` on this machine (8 cores, the
corner's doubled-wire variant running beside it, and other work): tt with tx_dqs only 2.85 CPU s a
bit, 687 s wall (220 s characterisation and training, 467 s the two lane runs); ss with tx_dqs and
the new rx_dmx4 1.82 to 2.05 CPU s a bit, 501 to 541 s wall. The CPU a bit also depends on the
machine: the first round's 8.1 s a bit were measured on the machine of that run, with four lane
runs and the other benches side by side.
In `.ci/run` on commit 82f147d (8 cores; the four lane benches tt, ss, ff and ss with doubled wires
beside each other and the other benches): 592 to 734 s wall a lane bench, 2.13 to 2.52 CPU s a
simulated bit; the whole run took 29.7 minutes (it took 68 before).
In `.ci/run` on commit 565fb40 (the same cells): 812 to 965 s wall a lane bench, 2.46 to 3.55 CPU s
a simulated bit, 32.5 minutes for the whole run.
