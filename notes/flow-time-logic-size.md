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

## Threads: the same routed design on eight, and still over 20 minutes

**Run.** `python3 -m catrak.flow --jobs 8` and then `--jobs 4` on a clean clone of 34a1707 (the
logic and flow inputs of the release run of ce5d748), run folders outside the project, one after
the other on an otherwise idle machine:

| stage | eight threads (s) | four threads (s) |
|---|---:|---:|
| synth | 70 | 72 |
| floorplan | 69 | 70 |
| place | 222 | 229 |
| cts | 97 | 111 |
| route (global routing with its pin access; detailed routing with its own) | 1,472 | 2,578 |
| finish | 113 | 125 |
| timing at ss and ff | 35 | 40 |
| whole flow | **2,079** | **3,227** |

- Detailed routing: 17:42 for 2:05:18 CPU on eight threads, 30:38 for 1:56:06 CPU on four. Its
  iteration 0 took 6:17 (45:30 CPU) against 10:56 (42:05 CPU). Eight threads are 1.74 times as
  fast, for 8 % more CPU. Pin access ran twice, as before: 1:59 and 2:40 on eight threads.
- Both runs: 5,218, 538, 245, 1 and then 0 violations over the iterations. Their figures were those
  of the release run: 0 violations, 5 %, setup +0.0396 / +0.2425 ns and hold +0.0474 / +0.0199 ns
  at ss / ff.
- `6_final.def` and `6_final.v` of both runs equal the release run's byte for byte; it ran on four
  threads. `6_final.spef` equals it apart from its date lines. The synthesised netlist differs only
  in its source paths. So the thread count does not change the routed design.
- On this day the machine was slower than on 3e02ff0's: 3,227 s on four threads alone against
  1,926 s then, for the same kind of run. The release run's flow (3,014 s on four threads, beside
  the lanes) was as fast as this idle run.

**In a whole run.** The bench ran on eight threads in the whole `.ci/run` of 69a705a (clean clone,
SIGNOFF PASS, 5,888 s). It started at 1,254 s and ended last, at 4,725 s: 3,471 s, beside the
lanes until 3,847 s. The spec check took 4,720 s, no less than on four threads (4,698 s in the
whole run of 919979d, 3,984 s in the release run). The lanes' ngspice CPU was 1.25 to 1.38 times
the release run's for the same figures; that run does not separate the machine's speed from the
flow's threads sharing the cores. So sign-off runs the bench on four threads, as in the release
run, and `make logic`, which runs alone, on eight.

**So.** Even alone, eight threads are not 20 minutes. The placement, the clock tree and the stages
around them barely follow threads, and take about 600 s. Detailed routing makes two full passes over
every net. Within 20 minutes the route stage (1,472 s on eight threads) would have to fall to about
600 s, two fifths, which needs the logic a good deal smaller than
its 20,278 generic cells (`yosys synth` of catrak_top from the flow's sources). From `synth
-flatten` of each module alone with its default parameters:
- catrak_crossing 5,068 (2,227 flops; its word FIFO holds four words of 384 bits);
- catrak_cal 4,124, trim_sar 2,565, catrak_regs 1,810, train_seq 983, lock_chk 553 and track_acc
  372;
- pd_vote8 142 and prbs7_chk16 64, each one of sixteen.

No such cut was tried here.
