# dqs_buf: duty cycle of a single active-load stage

What: the first draft (one PMOS-input pair with an NMOS current-mirror load, then two
inverters) gave a 6 GHz clock duty of 45.2 % at tt, 42.2 % at ss and 46.4 % at ff, with the
rising delay 6 to 13 ps longer than the falling delay (limit 50 % +-2 %). Pre-layout,
schematic, scratch bench with rx_amp driving through a 35 ps RC channel.

Cause: the mirror stage's output swings from about 0.02 V to the tail (about 0.55 V), while the
inverter that follows switches near the mirror's balance voltage (about 0.34 V). A rising edge
has to travel about 0.32 V and a falling edge only about 0.2 V. The stage's gain is low (about 5),
and its input is slow (about 8 mV/ps at the crossing), so the output rises late.

Fix: two mirror stages with their inputs swapped (outputs `a` and `ab`), inverters on each, and
weak cross-coupled inverter pairs between the two chains (after the first inverters and at the
outputs). Each edge of the chain that drives clk is then pulled by the fast, opposite-sense edge
of the other chain, and a threshold offset moves the two stages in opposite directions, so it
cancels. Output inverter P/N set to 5/3 to balance what was left. Result: 50.26 / 50.59 / 50.15 %
at tt / ss / ff, and an isolated-pulse width error within 0.8 ps. Cost: a second 80 uA tail and
about +-6 mV (tt) of symmetric hysteresis.
