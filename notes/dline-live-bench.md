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
- the holds: two pilot decks side by side at codes 7 and 96 (clock edges up to 4) give the clk-pin
  to cki and ckib delay of each edge kind; the delay of a code is the straight line through them
  plus 2 ps. Each event gets its own hold: the fewest whole periods (plus the phase advance) that
  leave, for each kind, an edge launched the plan's settle allowance or more after the code
  sources start whose output (at the delay of the window's longer code) comes 10 ps before the
  next event. The allowance is 0.4 times the code-7 pilot's longest delay (68 / 89 / 123 ps at
  ff / tt / ss), never less than the 60 ps that the after-run check asks of every reference (see
  "A hold for each event" below);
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
more device-iterations (the second deck's start-up from DC). These costs are those of one hold for
the whole schedule (from the pilot at code 96); "A hold for each event" below has the costs on the
mended cell before and after each event got its own hold. The bench was not run with doubled wire
loads and has no row there.

**What mends it.** A cell whose one-code steps move an edge in flight by about one step: the rows
dline_live_move (4 ps, the specification's delay-line step) and dline_live_edges (0) stay and are
in signoff/pending until the redesigned cell meets them.

## A hold for each event

**One hold.** The bench of 854d66f held every event of both decks for one hold, from the pilot at
code 96: 4 / 5 / 3 periods at tt / ss / ff. The low-code pairs' windows were mostly idle
simulation (at ss 306 ps from the clk pin to cki at code 7, 533 ps at code 96).

**A hold for each event** (catrak/dline_live.py; its docstring has the rules): two pilots side by
side at codes 7 and 96 (the code-7 pilot runs 0.5 ns past its fourth falling source edge, not 0.85
ns: its outputs come 0.17 to 0.31 ns after their clk edges; a 0.85 ns run's data cut at the shorter
stop gives the same figures); the planned delay of a code is the straight line through the two
pilots, kind by kind, plus 2 ps; each event's hold is the fewest whole periods that leave its window
a planned clean edge of every kind at the delay of the window's longer code. The phases are those of
the one-hold plan (each event T/8 after the one before, a pair's first step T/32 more) and the
after-run checks are the same. The decks stay pairs 7 to 31 and 47 to 95: of the eight splits
between pairs it gives the most even lengths at every corner (planned: 13.92 / 13.69 ns at tt, 17.92
/ 16.86 at ss, 13.25 / 11.19 at ff; the next split, 7 to 47 against 63 to 95, 16.86 / 10.69 at tt).

**The line through the pilots.** A pilot by hand at code 47 at ss (`pilot_deck(..., 47)` on the
bench's header and cells, one ngspice run, 3.2 M device-iterations) gave 400.05 / 402.21 /
402.26 / 397.74 ps (cki rising, cki falling, ckib rising, ckib falling) where the line gives
407.95 / 410.08 / 410.13 / 405.64 ps: the line is 7.9 ps long there. Against the decks' settled
references at all 17 codes of the schedule (the runs below) the line is 0.00 to 4.44 ps (tt),
0.00 to 7.97 ps (ss) and 0.00 to 2.53 ps (ff) longer than the measured delay and never shorter;
at codes 7 and 96 the references and the pilots agree within 0.001 ps. The delay is convex in
code (each stage's delay grows as its enabled share ** 1.12, notes/rx_dline-code-sweep.md), so
the chord lies above it. The 2 ps margin covers what the two pilots cannot see: the pilots' own
settling (within 0.1 ps) and a cell whose curve bends less. A plan that is still too short fails
the after-run checks. The driver's delay to the clk pin is the same at codes 7, 47 and 96 within
0.01 ps; the plan takes its range over the two pilots.

**The settle allowance.** A first version planned each clean edge 60 ps after the code sources
start (the allowance the after-run check asks of every reference). At tt it passed (63.1 M
device-iterations; references launched 62 to 90 ps after a step within 0.01 ps of their settled
delays) and at ff too; at ss it failed: "cki_rise: the references at code 15 in the pair
15<->16 differ by 0.159 ps (> 0.1 ps): not settled". At ss, references launched 61 to 92 ps after
a step that switches bit 3, 4 or 6 (7/8, 15/16, 63/64) were 0.045 to 0.17 ps off the settled
delays of the one-hold run; from 101 ps on every reference was within 0.021 ps. With one hold (5
periods at ss) the references had come much later. So the plan's allowance follows the corner's
speed: 0.4 times the code-7 pilot's longest delay, 123 ps at ss (a fifth over the 101 ps seen
settled), 89 ps at tt and 68 ps at ff, never less than 60 ps; the after-run check stays at 60 ps.

**Before and after** (this branch's rx_dline, 9752235; runs by hand, `python3 -m catrak.dline_live
--corner C` with CATRAK_JOBS=2, one corner at a time, on this machine beside other simulations,
load average 1 to 6; the one-hold runs are of 854d66f, twice at each corner, the runs with a hold
for each event of 17e488e, once at tt and ss and twice at ff):

| corner | holds (periods) | move_max_ps | static_step_max_ps | edge_faults | steps | device-iterations | longer deck | CPU s | wall s |
|---|---|---|---|---|---|---|---|---|---|
| tt, one hold | 4 | 2.5833 | 1.9024 | 0 | 36 | 70.93 M | 38.20 M, 17.92 ns | 338.8, 338.6 | 192.5, 195.0 |
| tt, a hold for each event | 3 to 4 (143 in all) | 2.5836 | 1.9024 | 0 | 36 | 63.44 M | 29.68 M, 13.92 ns | 266.2 | 137.0 |
| ss, one hold | 5 | 3.5049 | 2.9117 | 0 | 36 | 78.65 M | 42.44 M, 22.09 ns | 417.3, 352.7 | 241.0, 201.6 |
| ss, a hold for each event | 4 to 5 (186) | 3.5049 | 2.9117 | 0 | 36 | 71.44 M | 34.46 M, 17.92 ns | 325.8 | 171.8 |
| ff, one hold | 3 | 1.7643 | 1.2936 | 0 | 36 | 60.25 M | 31.40 M, 13.92 ns | 322.0, 251.2 | 189.0, 146.4 |
| ff, a hold for each event | 2 to 3 (126) | 1.7642 | 1.2936 | 0 | 36 | 61.75 M | 29.90 M, 13.25 ns | 332.3, 297.4 | 183.0, 163.2 |

Device-iterations fall 10.6 % at tt and 9.2 % at ss and rise 2.5 % at ff (209.8 M to 196.6 M
over the three corners, 6.3 % less); the longer deck, which sets the wall time, falls 22 %, 19 %
and 5 %. At ff the holds hardly shrink (its delays are 1.0 to 1.6 periods, so most windows need 3
periods anyway), and the second pilot (3.0 M) costs more than the shorter deck saves (1.5 M). The
counts are the same in every run of a deck; CPU seconds are not: 3.9 to 5.5 us a device-iteration
across these runs, so CPU and wall seconds moved by up to 28 % between two runs of one deck.

Every one of the 144 moves (36 steps, four kinds) is within 0.025 ps of the one-hold run's: the
largest changes are 0.006 ps at tt, 0.025 ps at ss (48 -> 47, cki falling and ckib rising: -2.458
to -2.433 ps) and 0.0004 ps at ff. No move changed by more than 0.05 ps. That step's largest move
is its settled edge, the reference before the next event, now launched 160 ps after the step's
code sources start (327 ps with one hold) and 0.020 ps off the one-hold run's: the tail of the
code lines' settling, within the 0.1 ps check.

## Two steps a pair (the sign-off schedule) and the sweep of one pair over every phase

Sign-off's time has no room (notes/ci-cost.md), and the bench's cost follows its events: each
step or jump holds the line for 3 to 5 periods. The bench now steps each pair a -> a+1 -> a
(STEPS_PER_PAIR = 2; four a pair with `--steps-per-pair 4` by hand): 18 steps and 8 jumps instead
of 36 and 8, the steps on 18 of the 32 phases. On the cell before the last change of its code
lines and shadows, at ss (runs by hand, two ngspice): 45.5 M device-iterations against 71.4 M, and
a largest move of 3.89 ps (64 -> 63 at phase 18/32) where the 36 steps had given 3.25 ps: the
two schedules put the steps at different phases, and the worst step of that cell lay between the
36-step schedule's phases.

So the pair 63 <-> 64, whose steps switch every unit, was swept by hand over all 32 phases both ways
(the bench's circuit, plan and measurement, that pair 32 times in four decks: 64 steps, 244 M
device-iterations at ss; first from a scratch script, now `python3 -m catrak.dline_live --corner C
--phase-sweep 63`, phase_sweep): 4.13 ps at ss on that cell, over the 4 ps step. The cause and the cell's
fix (its code lines and shadows): notes/rx_dline-live-step.md. On the fixed cell (runs by hand of
the bench, `python3 -m catrak.dline_live --corner C`, two ngspice, this machine shared with other
simulations):

| corner | steps | largest move (step, phase) | settled step, largest | device-iterations |
|---|---:|---|---:|---:|
| tt | 18 | 1.92 ps (96 -> 95, 12/32) | 1.90 ps | 42.1 M |
| ss | 18 | 3.59 ps (96 -> 95, 12/32) | 2.91 ps | 46.7 M |
| ff | 18 | 1.30 ps (92 -> 91, 31/32) | 1.28 ps | 40.8 M |
| ss | 36 (four a pair) | 3.59 ps (96 -> 95, 12/32) | 2.91 ps | 71.5 M |

and the pair 63 <-> 64 over all 32 phases, both ways: 2.23 / 3.80 / 1.33 ps at tt / ss / ff; the
pair 31 <-> 32 at ss: 3.31 ps. No runt, missing or extra edge in any of these runs. The 18 steps
of the bench are a regression of the line's behaviour at a step; the phase sweeps, by hand, are the
cell's characterisation (its header).
