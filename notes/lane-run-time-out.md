# Lane: the fast corner's run was cut by the runner's own time-out

**What.** In the first whole sign-off run of the all-transistor lane, the tt and ss lane runs
finished (about 11 CPU s a bit, 284 bits after 2.5 ns of settling, 53 to 60 minutes with eight
ngspice runs sharing the eight cores), but the ff run stopped with "ngspice timed out after 3600 s"
a few minutes short of its end, so none of its figures was measured.

**Cause.** `catrak/spice.run` had a default wall-clock limit of 3600 s, set when a lane run took a
few minutes with stand-ins; the lane runner never raised it, although the lane bench allows 110
minutes in signoff/catrak.toml.

**Fix.** The lane runner gives ngspice 105 minutes (`LANE_TIMEOUT_S`), under the bench's limit.
The lane's cost (mostly the BSIM-CMG evaluation of the 16 drivers, two serialisers, two demuxes
and the 127-unit delay line at a 1 ps step) is well above the 30 minutes CI aims at; shortening it
is open work.
