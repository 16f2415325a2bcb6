# A deck's time-out counted wall seconds, and sign-off failed on it

**What happened.** The landing `.ci/run` of 8453804 failed after 3933 s: at tt the model bench's
characterisation stopped with "ngspice timed out after 1200 s" on the strobe deck
(`char/strobe_v1/strobe.cir`), so the model's rows at tt had no figure, and the steering fault,
whose row (track_ramp) then failed without the fault too, could catch nothing.

**Cause.** `catrak.spice.run` limited each ngspice run in wall seconds. The strobe deck costs about
a minute of CPU (alone at tt on this machine: 7172 Newton iterations, 9 ms each, 65 s for the
1900 ps), but the model bench runs behind the lanes (nice 10) while sign-off holds up to eight
ngspice per bench on the 8 cores. In the whole run of 98d6a54 the same deck took 1079 s of wall
time at tt (1003 s at ss, 1020 s at ff): 6 % of its limit to spare on this machine, none on CI's.

**Fix.** The limit is the run's CPU time: `spice.run` sets RLIMIT_CPU on the ngspice child
(prlimit), so a run that waits for a core is never stopped, and a run that burns its CPU budget
(a stalled time step) still fails, named as timed out. A wall guard of 20 times the limit stays
for a run that hangs without using the CPU. Tests: a long deck fails at its 2 CPU s limit, and the
wall guard fails it when made tiny (tests/test_spice.py).
