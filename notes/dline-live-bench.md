# The delay line's code stepped while the strobe runs (the dline_live bench)

**Failure.** The tracking loop steps rx_dline's code by one while data flows, at any phase of the
strobe, while the line holds one to three strobe edges (143 to 515 ps of delay against a 167 ps
period). Such a step should move the strobe by about one delay step (1 to 3 ps). On today's cell a
one-code step moves the edges that are in the line at the step by up to 44 / 56 / 37 ps at tt / ss
/ ff, and at ss one step (63 -> 64) loses a whole strobe pulse at cki and ckib. The dline bench
never saw it: it holds each code static, or measures only edges launched after a code has settled
(the sweep's window check); so does every other bench of the line.

**The bench.** catrak/dline_live.py (`python3 -m catrak.dline_live --corner C [--out DIR]
[--wirescale W]`, bench `dline_live` in signoff/catrak.toml; its docstring has every rule):

- the circuit: dline's clock (ideal PWL, 20 ps edges, a first pulse 2.5 periods wide, then 6 GHz)
  behind 50 ohm and the inverter pair like dqs_buf's output stage, rx_dline, its code pins each
  through 1 kohm from a PWL source with 10 ps edges (all seven bits at the same instant),
  rx_dqs_spine with its fifteen other taps loaded and tap 3 straight into one dqs_dist with its
  lane loads. The lane's rx_dskw between tap 3 and dqs_dist is left out: at a static deskew code
  it is a fixed delay (198 devices fewer; 469 BSIM-CMG devices a deck);
- the schedule: pairs 7/8, 8/9, 15/16, 25/26, 31/32, 47/48, 63/64, 91/92, 95/96, each stepped
  a -> a+1 -> a -> a+1 -> a (36 steps), the code jumping to the next pair's a in between (not
  measured); each event T/8 later in the strobe's phase than the one before and a pair's first
  step T/32 more, so that the 36 steps fall on 29 of the 32 phases T/32 apart; two transients side
  by side (pairs 7 to 31, pairs 47 to 95), each from its first code's DC state;
- the holds: a pilot deck at code 96 (clock edges up to 4) gives the clk-pin to cki and ckib delay
  of each edge kind; the hold is the fewest whole periods (plus the phase advance) that leave, at
  every event and for each kind, an edge launched 60 ps or more after the code sources start whose
  output comes 10 ps before the next event (3 / 4 / 5 periods at ff / tt / ss; at ss the first
  guess from delay + 60 ps + T/2, 4 periods, leaves some phases without such an edge);
- the measurement: every cki and ckib edge (cki rising and falling, ckib rising and falling) is
  paired with the clk-pin edge that caused it by its expected delay (the settled delay of its kind
  before the step, within T/2), not by its order; a clk edge without an output edge is a missing
  edge, a second output edge on one clk edge an extra one, a vdd/2 crossing pair that does not
  reach 80 % or 20 % of vdd a runt. The move of an edge is its delay less the last settled edge of
  its kind before the step; every edge from the step to the next event counts. After the run the
  references are checked (launched 60 ps after the code sources started; the same code's
  references in one pair within 0.1 ps: 0.022 / 0.035 / 0.035 ps at tt / ss / ff) or the bench
  fails.

**Today's cell** (runs by hand of 17f3033, `python3 -m catrak.dline_live --corner C` with
CATRAK_JOBS=2, one corner at a time, on this machine while other simulations ran; ff again under
`signoff sim signoff/catrak.toml dline_live --corner ff` with the same figures):

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| move_max_ps (worst step, kind, phase) | 44.32 (63 -> 64, ckib falling, 0.1875 T) | 55.88 (63 -> 64, ckib falling, 0.9375 T) | 36.86 (63 -> 64, ckib falling, 0.1875 T) | dline_live_move, <= 4: fails |
| static_step_max_ps (the settled code step) | 1.85 | 2.83 | 1.33 | |
| runts / missing / extra edges | 0 / 0 / 0 | 2 / 4 / 0 | 0 / 0 / 0 | dline_live_edges, 0: fails at ss |
| steps | 36 | 36 | 36 | dline_live_steps, >= 36: met |
| cki period min / max (ps) | 131.4 / 212.7 | 111.9 / 279.5 | 129.8 / 204.7 | |
| hold (periods) | 4 | 5 | 3 | |

The worst move of each pair (ps, signed, tt / ss / ff): 7/8 -7.9 / -14.2 / -5.4; 8/9 -1.3 / -2.0 /
-0.9; 15/16 -20.5 / -35.4 / -13.7; 25/26 -1.5 / +2.3 / -1.0; 31/32 -11.9 / -17.5 / -9.7; 47/48
-24.3 / -37.7 / -15.0; 63/64 -44.3 / -55.9 / -36.9; 91/92 -3.8 / -5.8 / -1.7; 95/96 -8.6 / -10.2
/ -7.4. At ss the step 63 -> 64 at phase 0.1875 T lost one pulse at cki and at ckib (one missing
edge of each of the four kinds) and left a runt on each. Only the pairs 8/9 (bit 0 changes) and
25/26 (bits 0 and 1) stay within 4 ps at every corner.

**Cost a corner** (ngspice's counts from `rusage all`, spice.cost_lines; CPU seconds on this
machine shared with other simulations, so they vary by run):

| corner | device-iterations | CPU s (pilot + two decks) | wall s (two ngspice) | simulated ns (two decks) |
|---|---|---|---|---|
| tt | 59.8 M | 427 | 269 | 17.9, 14.5 |
| ss | 66.2 M | 401 (279 in a run beside fewer simulations) | 249 | 22.1, 17.9 |
| ff | 50.7 M | 303 | 177 | 13.9, 11.2 |

The pilot is about 3 M of it. The longer deck (pairs 7 to 31: 20 steps and 4 jumps) sets the wall
time; the whole schedule in one transient would take about 410 s at tt (the two decks' CPU less one
start-up, estimated, not run), so the two decks cut the wall time by about a third for about 4 %
more device-iterations (the second deck's start-up from DC). The hold is one for the whole schedule, from the pilot at its highest code; holds sized by
each pair's own delay (shorter for the low codes) were not tried. The bench was not run with
doubled wire loads and has no row there.

**What mends it.** A cell whose one-code steps move an edge in flight by about one step: the rows
dline_live_move (4 ps, the specification's delay-line step) and dline_live_edges (0) stay and are
in signoff/pending until the redesigned cell meets them.
