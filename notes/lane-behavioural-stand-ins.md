# Lane bring-up: behavioural stand-ins that stalled or sampled on the edges

**Hard-switching sources stalled.** The first stand-ins (bench/behavioural/) used B-sources with
ternary `a > b ? vdd : 0` outputs. ngspice cut the time step to its minimum at every switching
instant and the lane stalled. *Cause:* a discontinuous source has no derivative for Newton.
*Fix:* every stand-in switches through `0.5 + 0.5*tanh(x / 10 mV)`, continuous and steep enough.

**DQS sampled at the data edges.** With the stand-in delay line at 60 ps, the lane's
`sample_offset_ps` was about half a UI: the samplers fired at the DQ edges. *Cause:* the
stand-in delay was set without the channel and receiver delays of the strobe path. *Fix:* 101 ps,
read off the measured eye centre against the sampling clock edges (the stand-in's delay is a
bench parameter, `bh_dline_td`; the transistor delay line takes a code instead).

**Bits compared past the end of the sent data.** The first runs counted about half the bits as
errors although the eye was open. *Cause:* the RTL stimulus stopped at the nominal end of the run,
so the serialiser kept sending its last word during the final two nanoseconds, and those bits were
compared against a PRBS that had ended. *Fix:* the stimulus sends five more PRBS7 words than the
run compares (catrak/lane.py, `DRAIN_WORDS`).
