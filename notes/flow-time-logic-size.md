# The flow's time: the logic too large for sign-off

**Seen.** The flow bench's whole run of 1397e9e (catrak_top, one four-word FIFO) met its six rows but
took 4,163 s on two threads: 32,765 cells after synthesis, 5,651 flops, 2,200 tie cells, 40,388
instances after the clock tree; pin access (twice, 854 s) and detailed routing's first two
iterations (18.6 minutes each, both full passes) were most of it. Sign-off runs the flow bench once
the logic bench's slot frees and the lanes still run beside it, and CI's whole run must end within
its time, so the flow stayed out of the configuration.

**Cause.** Size, not timing: detailed routing's passes follow the instance count and its pin access
(the ASAP7 cells' M1/M2 pins: eolKeepOut and spacing on M2 were most of iteration 0's violations).
The design carried copies a designer would not build: each trained code in three registers (a trim
in its search, the TRIM register and an output flop), sixteen copies of the calibration's end rules
and count compares, 32 copies of the trim search's controller, five-bit error counts where the scan
and VERIFY read a flag, and an asynchronous reset on the FIFO's 1,536 memory flops (each the kit's
DFFASRHQN with a tie cell on its set pin).

**Fix.** One store a code (notes/logic-one-store-codes.md), the calibration's end rules on one shared
datapath and down counts (notes/logic-cal-size.md), one trim controller for the 32 samplers, the
checkers' flag, and the FIFO memory without reset (notes/logic-crossing-memory-reset.md). The
trained codes at the stored fits of tt, ss, ff and the doubled-wire ss are unchanged (training 16
cycles longer: the calibration's end rules step over the sixteen bits); the logic bench passes (41
cases). yosys's generic cells for catrak_top: 27,181 before, 20,018 after.

**Result.** `python3 -m catrak.flow --jobs 4` on 3e02ff0 (run folder outside the project, while a
logic bench and a second flow shared the machine): 24,324 cells after synthesis (681 of them
DFFASRHQN, 3,952 plain flops), 28,502 instances at detailed routing; route_violations 0 (5,120, 474,
205 then 0 over its four iterations), derate 5 %, setup +0.0437 / +0.2444 ns and hold +0.0490 /
+0.0221 ns at ss / ff; 1,926 s wall on four threads (about 6,100 CPU s: detailed routing 1,296 s
wall, 4,890 CPU s; global routing with its pin access 183 s). The bench now runs in the
configuration on four threads (it is the longest chain after the lanes).
