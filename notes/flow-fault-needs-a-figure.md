# The layout's fault must give a failing figure, not a crash

**Seen.** The whole .ci/run of c5861f6 (the flow bench and its fault in the configuration for the
first time): the spec check passed 32 of 32 items, the six flow rows with them, but the fault check
failed, 3 of 4: the layout's fault (tests/faults/flow_core_utilisation.patch, the core utilisation
typed as 300 for 30) stopped the flow at placement (GPL-0301) and the bench printed no figure.
signoff reads that as an error of the row, not a fail: "no item of spec:flow_routed went from pass
to fail". Its help says so: a fault must turn a passing item into a failing one, and a crash is no
catch.

**Cause.** A fault chosen for being cheap (it stopped the flow in 95 s) rather than for moving the
row's figure.

**Fix.** The layout's fault is now a slip that lets the flow finish with a failing figure: the
detailed router's iteration limit (DETAILED_ROUTE_END_ITERATION, a setting for looking at a routing
problem early) left in flow/config.mk at 1 (tests/faults/flow_route_end_iteration.patch): detailed
routing ends after its iterations 0 and 1 (the limit lets both run) with their violations. On a
copy of f92aa3d, `python3 -m catrak.flow --jobs 4` with the patch printed route_violations = 474
(5,120 after iteration 0), finished timing (setup +0.0420 / +0.2439 ns, hold +0.0490 / +0.0221 ns)
and exited 0, so flow_routed fails with a figure. It reruns the whole flow (its route stage alone
took 2,121 s there, at the lowest priority beside a whole sign-off run), which the whole run has no
room for after its other faults, so it has release = true: `signoff run --release` judges it and
`signoff run` leaves it out (signoff/pending held it as rows fault_layout and release until the
release run).

**Judged.** The release run of ce5d748 (`signoff run signoff/catrak.toml --release`, SIGNOFF PASS)
ran it: "caught by spec:flow_routed: 538 violations (at most 0) at tt", its rerun of the flow 2,323
s beside the other three faults.
