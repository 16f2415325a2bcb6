# Sign-off's time: where it goes, and what was cut

The whole `.ci/run` of commit 57a50e4 landed in 6485 s on 8 cores, against CI's hard limit of
7200 s, before the OpenROAD flow and the layout fault were in it. This note measures where the
time goes (one whole run on a clean clone), what a lane costs alone and beside others, what was
changed, and the whole run after the change.

## Work counted: device-iterations, a079c96 against this tree

A bench's ngspice work is counted, not timed: every ngspice run records its deck's BSIM-CMG devices
(flattened through the deck's subcircuits and includes, catrak.spice.deck_devices) and ngspice's
Newton iterations (`rusage all`), and each bench prints their product summed over its runs,
`ngspice_dev_iterations_m` (the lane's characterisation apart as `char_dev_iterations_m`), with
its CPU seconds beside it (`ngspice_cpu_s`). The iterations of a deck are the same on every run,
whatever the machine's speed or load; the CPU seconds of one device-iteration are not (4.8 to 7.0
us alone on this machine, 10 to 12 us beside the whole run's other benches).

The a079c96 column: a whole `.ci/run` of a079c96 with the locked rows in their new order counted
the eight lane runs at 892 M, its four lane characterisations at about 151 M each, pcpd 220 M,
sampler_mc 188 M, rstfan 114 M, and in its fault check the steering fault's three model reruns
455 M and the dline fault's three sweeps 168 M; its model benches and dline bench took the lanes'
characterisations and sweeps, and without that sharing would have run three characterisations
more (about 455 M) and three sweeps (about 155 M): about 3,250 M. By bench and corner the column
takes: for a lane, two runs of 111.5 M (892 M split evenly) and its characterisation; for a model
bench and a steering fault's rerun, a characterisation; for the dline bench, that
characterisation's sweep; these from `python3 -m catrak.characterise --corner C --jobs 2` on
a079c96 at each corner (each run's Newton iterations from its record, each deck's devices counted
with deck_devices; the strobe deck at vdd - 35 mV included, which a079c96's lane ran); for pcpd and
sampler_mc, those benches by hand on 74ae63c (the same decks as a079c96's) at each corner; for the
dline fault, 168 M split evenly; for rstfan, whose deck did not change, this run's figure. The
column of this tree is the whole `.ci/run` of f6d76f3 (section below), each bench's printed
`ngspice_dev_iterations_m`.

| phase | bench | corner | a079c96 M | this tree M | ratio | of it characterisation M |
|---|---|---|---:|---:|---:|---:|
| spec | channel | tt | 0.0 | 0.0 |  |  |
| spec | dline | ff | 53.7 | 50.5 | 0.94 |  |
| spec | dline | ss | 55.2 | 53.6 | 0.97 |  |
| spec | dline | tt | 52.0 | 49.6 | 0.95 |  |
| spec | lane | ff | 379.6 | 335.0 | 0.88 | 85.7 |
| spec | lane | ss | 370.0 | 294.2 | 0.80 | 80.5 |
| spec | lane | ss_wirescale_2 | 375.7 | 228.6 | 0.61 | 123.1 |
| spec | lane | tt | 374.2 | 318.4 | 0.85 | 85.4 |
| spec | model | ff | 156.6 | 91.2 | 0.58 |  |
| spec | model | ss | 147.0 | 85.2 | 0.58 |  |
| spec | model | tt | 151.2 | 90.5 | 0.60 |  |
| spec | pcpd | ff | 75.8 | 69.1 | 0.91 |  |
| spec | pcpd | ss | 70.0 | 64.2 | 0.92 |  |
| spec | pcpd | tt | 74.0 | 67.6 | 0.91 |  |
| spec | rstfan | ff | 31.1 | 31.1 | 1.00 |  |
| spec | rstfan | ss | 27.4 | 27.4 | 1.00 |  |
| spec | rstfan | ss_wirescale_2 | 27.1 | 27.1 | 1.00 |  |
| spec | rstfan | tt | 28.7 | 28.7 | 1.00 |  |
| spec | sampler_mc | ff | 64.9 | 36.9 | 0.57 |  |
| spec | sampler_mc | ss | 57.3 | 30.6 | 0.53 |  |
| spec | sampler_mc | tt | 66.3 | 37.6 | 0.57 |  |
| fault rx_dline_swapped_bits | dline | ff | 56.0 | 52.8 | 0.94 |  |
| fault rx_dline_swapped_bits | dline | ss | 56.0 | 55.8 | 1.00 |  |
| fault rx_dline_swapped_bits | dline | tt | 56.0 | 52.1 | 0.93 |  |
| fault rx_pcpd_steering_swap | model | ff | 156.6 | 91.2 | 0.58 |  |
| fault rx_pcpd_steering_swap | model | ss | 147.0 | 85.2 | 0.58 |  |
| fault rx_pcpd_steering_swap | model | tt | 151.2 | 90.6 | 0.60 |  |
| whole run | | | 3261 | 2445 | 0.75 | |

Reading it: the model bench and the dline bench now run what they read (a079c96 took the lanes'
characterisations and sweeps; its column gives them the characterisation or sweep they would
run); the lanes' own column holds their characterisation (last column) and their transistor runs
(two each, one with doubled wires: 213.7 to 249.3 M for two, 105.5 M for one) and the TX timing
deck. The whole run: 2,445 M against about 3,261 M without sharing (0.75) and 2,640 M with it;
aimed at 2,000 M (signoff/pending ci_time).

## The whole run of f6d76f3

`bash .ci/run` on a clean clone of f6d76f3 with `../shared` beside it (no write bits), an empty
HOME and CI=true, nothing else running, 23:11 to 00:47 UTC: SIGNOFF PASS (spec 35 of 35 in 4,807 s,
faults 3 of 3 in 937 s), the lock compared and passed, `make datasheet` wrote build/datasheet.md;
the whole run 5,749 s. The tests beside it at nice 10 (4,056 s): 621 passed, one failed
(tests/test_model_fit.py's model bench on a synthetic fit, on its 300 s wall-time limit: at nice 15
beside the run its minute of CPU waited for a core), so that `.ci/run` exited 1; that limit is now
CPU seconds (RLIMIT_CPU) with a wall guard twenty times it. /proc/stat over the run: 42,800 CPU s
(user 14,371, nice 27,861, system 575), the 8 cores 99 to 100 % busy in every 10-minute window to
the 60th minute, 76 % from the 70th to the 80th (the lanes' last runs). Every figure a row reads
equals the release run's of ce5d748 but agree_height and agree_width at ss (3.67 and 0.02 %
against 3.71 and 0.05: the model's fit), track_ramp (0.120 / 0.115 / 0.098 UI: the model's loop
latency of 12 cycles), the flow's slacks (setup +0.0339 / +0.2422 ns, hold +0.0453 / +0.0203 ns:
the logic's RECENTRE register) and the doubled-wire lane's eye (200.48 mV, 0.7344 UI in one run of
128 bits against 196.10 mV, 0.7031 UI in two of 256: the second PRBS7 phase, with the neighbours'
data at another alignment, closed the eye further). The trained codes are the release run's at
every corner (64 / 45 / 57 / 19, cal 7 / 6 / 7 / 9). Start and end are seconds after `.ci/run`
began (signoff's command.log.cmd and command.log):

| phase | bench | corner | start s | end s | wall s | M dev-it | of it characterisation | ngspice CPU s |
|---|---|---|---:|---:|---:|---:|---:|---:|
| spec | flow | tt | 5 | 3610 | 3605 |  |  |  |
| spec | logic | tt | 5 | 617 | 613 |  |  |  |
| spec | sampler_mc | ss | 5 | 388 | 384 | 30.6 |  | 280 |
| spec | sampler_mc | tt | 5 | 439 | 435 | 37.6 |  | 331 |
| spec | lane | ss | 5 | 4600 | 4595 | 294.2 | 80.5 | 3434 |
| spec | lane | ss_wirescale_2 | 5 | 4658 | 4654 | 228.6 | 123.1 | 2478 |
| spec | lane | tt | 5 | 4799 | 4794 | 318.4 | 85.4 | 3790 |
| spec | lane | ff | 5 | 4812 | 4807 | 335.0 | 85.7 | 3879 |
| spec | sampler_mc | ff | 389 | 654 | 266 | 36.9 |  | 273 |
| spec | dline | tt | 440 | 1214 | 775 | 49.6 |  | 435 |
| spec | dline | ss | 618 | 1455 | 837 | 53.6 |  | 484 |
| spec | dline | ff | 655 | 1381 | 726 | 50.5 |  | 447 |
| spec | channel | tt | 1215 | 1231 | 16 | 0.0 |  | 3 |
| spec | model | tt | 1231 | 2842 | 1611 | 90.5 |  | 1039 |
| spec | model | ss | 1381 | 2852 | 1470 | 85.2 |  | 998 |
| spec | model | ff | 1455 | 2973 | 1518 | 91.2 |  | 1057 |
| spec | pcpd | tt | 2843 | 3828 | 985 | 67.6 |  | 788 |
| spec | pcpd | ss | 2852 | 3816 | 965 | 64.2 |  | 730 |
| spec | pcpd | ff | 2975 | 3880 | 906 | 69.1 |  | 804 |
| spec | rstfan | tt | 3610 | 4075 | 465 | 28.7 |  | 318 |
| spec | rstfan | ss | 3817 | 4246 | 429 | 27.4 |  | 320 |
| spec | rstfan | ff | 3828 | 4304 | 476 | 31.1 |  | 358 |
| spec | rstfan | ss_wirescale_2 | 3880 | 4275 | 395 | 27.1 |  | 303 |
| fault logic_vote_sign | logic | tt | 4814 | 5224 | 410 |  |  |  |
| fault rx_dline_swapped_bits | dline | ss | 4814 | 5385 | 571 | 55.8 |  | 508 |
| fault rx_dline_swapped_bits | dline | tt | 4814 | 5370 | 556 | 52.1 |  | 476 |
| fault rx_pcpd_steering_swap | model | ss | 4814 | 5426 | 612 | 85.2 |  | 906 |
| fault rx_pcpd_steering_swap | model | tt | 4814 | 5401 | 586 | 90.6 |  | 946 |
| fault rx_dline_swapped_bits | dline | ff | 5370 | 5679 | 309 | 52.8 |  | 534 |
| fault rx_pcpd_steering_swap | model | ff | 5401 | 5749 | 348 | 91.2 |  | 999 |

The flow, on eight threads at full priority from 5 s, ended at 3,610 s (its route stage took the
longest, beside about twenty niced ngspice); the lanes, whose characterisations took about 1,000 s
and whose seven transistor runs got about a third of a core each, ended at 4,242 to 4,812 s and
closed the spec check. The run is CPU-bound: at about 12 us a device-iteration beside the flow
(4.8 to 7 us alone), the 2,445 M device-iterations are about 29,000 CPU s of the 42,800; the flow
and the tests most of the rest. At most 45 minutes needs the whole run's CPU near 21,000 s.


## The characterisation: what was cut

The reference: `python3 -m catrak.characterise --corner C --jobs 2` on a079c96 at tt, ss, ff and
ss with every wire load doubled (each ngspice run's Newton iterations from its record, each deck's
devices counted with deck_devices): 151.2 / 147.0 / 156.6 / 152.7 M (with the strobe deck at
vdd - 35 mV, 7.2 to 8.7 M, which the lane now leaves out). This tree at tt and ff (the same
command with --no-supply-strobe, as the lane runs it): 85.4 and 85.7 M, every fit.json figure
within 0.1 ps (the delay table's largest difference 0.066 ps at tt and 0.099 ps at ff) and 0.4 %
(strobe_xt's sout_slope_fall at ff) of a079c96's, and catrak.train's codes equal except one
detector calibration code of a model-only bit at ff (bit 7: 10 instead of 9; its decision sits on
its threshold on the a079c96 fit: notes/dline-table-from-16-codes.md).

| part | a079c96 tt / ss / ff / ss x2 (M) | this tree tt / ss / ff / ss x2 (M) | what was cut |
|---|---|---|---|
| delay line | 52.0 / 55.3 / 53.7 / 63.4 | 16.1 / 18.0 / 15.3 / 62.1 | the table from 16 codes swept and the others' delays as sums of their stage delays (every code at ss with doubled wires, where the line settles too slowly for it); each sweep range's first code at the first settled edge; the code-0 run's tail 0.4 ns (notes/dline-table-from-16-codes.md) |
| detector | 41.3 / 38.7 / 42.7 / 37.7 | 32.8 / 30.9 / 33.7 / 30.3 | each deck ends after its last read; the main deck without its unread falling points; the mismatch deck's copies to their rising point, the nominal copy alone through its falling point; the sampler searches in a window about their prediction (every figure equal to the last digit) |
| strobe decks (v0, xt; v1 the model bench's) | 16.2 (+7.9) / 14.8 (+7.3) / 17.5 (+8.7) / 14.5 (+7.2) | 10.3 (+5.1) / 9.6 (+4.7) / 11.3 (+5.5) / 9.5 (+4.7) | each clock-pin load the part of its cell its pin sees; the strobe receiver's delay line at its fixed code (notes/char-deck-cells.md); f6d76f3's decks also stood behavioural sources in for the strobe receiver's dummy samplers' trim inverters, which the tree after it leaves whole (747 devices a deck instead of 707: about 6 % more on these decks, 1 M a characterisation) |
| tx decks | 5.9 / 7.9 / 6.1 / 7.8 | 1.8 / 1.7 / 1.9 / 1.7 | the serialiser's clock tree, divider and last stage with the stage before it held at 1010; always from the latches' states |
| sampler trip table | 19.3 / 14.7 / 19.6 / 13.8 | 15.8 / 12.0 / 15.1 / 11.2 | each step's DC point from a guess of the reset state; the third decision read earlier |
| front decks, amp | 8.6 / 8.3 / 8.4 / 8.3 | unchanged | |
| the lane's characterisation | 143.3 / 139.7 / 147.9 / 145.6 | 85.4 / 80.5 / 85.7 / 123.1 (the whole run of f6d76f3) | |

Aimed at: 40 % of a079c96's; reached 58 to 60 % at tt, ss and ff, 85 % with doubled wires
(signoff/pending characterise_time). Tried and not kept, with figures: earlier strobe windows
(ckib -0.07 to -0.22 ps, +1.56 ps with doubled wires: the strobe receiver's vref settles with a
1.67 ns time constant, so the a079c96 figures carry 0.15 to 0.3 ps of start-up themselves and a
shorter deck cannot stay within 0.2 ps of them); a shorter crosstalk deck (gain_pp +5.5 % with
doubled wires); a shorter front step window (high_mv -2 to -8 mV); the dummy samplers cut to their
clock loads (dqs_clk -0.04 ps, sout slope -1.1 %); the delay line's units merged per node in the
strobe decks (duty -0.09 ps with doubled wires, not explained); 16 codes with doubled wires (code
127 0.43 ps off its fixed-code run; 0.14 ps with one more period a hold); a one-point cal a code in
the detector's main deck (up to 3.1 ps at ss, analysed from the a079c96 deck's cycles); reltol
3e-3 or 1e-2 (6 and 11 % fewer iterations).

## The other benches: what was cut

- sampler_mc: each mismatch sample's search step by step from Python; the raw offset searched in
  full, the trim search's steps and the trimmed offset's search about the line predicted from it
  and the nominal line (codes 0 and 31, searched by the run itself), steps far from it taken
  without their transient, a sample off its line searched again in full; every step after a
  sample's first starting its DC point at the first step's (a .nodeset); the third decision read
  50 ps earlier (a step whose q is not at a logic level there runs again to full length). 66.3 /
  57.3 / 64.9 M to 37.6 / 30.6 / 36.9 M at tt / ss / ff; every sample's raw offset, code and
  trimmed offset equal to the last digit. Not used: a 1 mV guard (the decisions alternate over up
  to 0.75 mV at ss), a straight-line model of each sample's raw offset (3 to 4 % net).
- pcpd bench: its decks end after their last reads; the sampler searches in windows about their
  prediction: 74.0 / 70.0 / 75.8 M to 67.6 / 64.2 / 69.1 M, every figure equal (pd_vote_cal 1.7209 /
  1.9441 / 0.2256 ps).
- dline bench (and its fault): each sweep range's first code measured at the first edge from which
  both fixed-code runs are settled within 0.02 ps; the code-0 run's tail 0.4 ns: 3 to 6 % less,
  step_max, range and reversals equal; the swapped-bits fault still gives 8 reversals at tt.
- The doubled-wire lane: one transistor run (one whole PRBS7 period, 128 bits compared) instead of
  two, since its three rows are stretch rows that ask for no count of bits (the row prbs_bits
  holds the corners' own lanes to 254): 105.5 M instead of about 223 M; its eye reads 4.4 mV taller
  and 0.031 UI wider than the two runs' (the second phase's neighbour alignment closed it further).
- Tried and not kept: the lane's fifteen bench drivers without their kit BUFx2 (60 of 2,033
  devices): each tx_drv fed by a PWL behind the buffer's own output resistance with the edge at
  which tx_drv's delay equals that behind the buffer, measured at every run in a deck of its own.
  On a whole ss lane (its first version, a fixed 1.5 kohm) every figure equal but timing figures
  within 0.02 ps, 213.7 to 207.3 M (-3.0 %); its final version ran on short decks only (the
  drivers' current within 0.16 to 0.24 mA rms, cki within 0.04 ps), so it is not in the tree. The
  eleven supply-only drivers stay: with independent PRBS7 data their summed current is not that
  of fewer drivers of more fins. The lane's settling (2.5 ns of each run, about 18.5 % of it):
  any start between 2.29 and 3.62 ns compares the same words at ss and tt, but the run's stop time
  is written before it starts, so only the tail (0.44 to 0.54 ns after the last word) is slack.
- Order and priority (catrak/spice.py behind_flow): the flow first on eight threads at full
  priority, every simulation bench at nice 5, the tests at nice 10. In the run above the flow ended
  at 3,610 s and the lanes at 4,812 s; the spec check ended with the lanes. What that run says for
  the next order: the lanes' seven transistor runs got about a third of a core each while the
  model, pcpd, dline and rstfan benches ran beside them at the same priority, and the cores were
  76 % busy only in the last 20 minutes (the lanes' runs alone); the run is CPU-bound (42,800 CPU s,
  5,350 s on 8 cores at best), so an order can gain that tail at most (about 5 %): the lanes one
  step above the other simulation benches would end them nearer the flow and put those benches
  into the flow's route stage. Not run.

## How it was measured

- `bash .ci/run` on a clean clone with `../shared` beside it, an empty HOME and CI=true, on this
  machine (8 cores of an AMD EPYC under KVM), nothing else running.
- Wall seconds of a bench at a corner: from the time signoff wrote its `command.log.cmd` to the
  last write of its `command.log` (both in `build/signoff/catrak/spec/BENCH/CORNER/`, or under
  `faults/NAME/run/spec/` for a fault's rerun); start and end are seconds after `.ci/run` began.
- CPU seconds of a bench: what it printed of its own children's CPU (`getrusage`): the lane's
  `lane_cpu_s` plus its characterisation's `fit.json` cost; the model bench's characterisation
  cost; `cpu_s` of dline and pcpd. sampler_mc, logic and channel print none: sampler_mc was timed
  alone afterwards (`/usr/bin/time python3 -m catrak.sampler_mc --corner tt --jobs 2`: 517 CPU s,
  266 s wall), the other two are small. In the run after the change every bench's CPU comes from
  the kernel's process accounting (`accton`; each bench's process and all its children).
- The whole run's CPU: `/proc/stat` (user, nice and system time of all cores) from start to end.

## The whole run of 57a50e4 (before)

SIGNOFF OPEN (26 of 32 items passed: the six flow rows are not built), exit 0, **4470 s** (74.5
minutes): the tests 74 s, the spec check 2821 s, the fault check 1575 s (3 of 3 caught). The
landing run of the same commit took 6485 s on CI's machine.

| phase | bench | corner | start s | end s | wall s | CPU s |
|---|---|---|---:|---:|---:|---:|
| spec | lane | tt | 74 | 1872 | 1798 | 3241 |
| spec | lane | ss | 74 | 1788 | 1714 | 3094 |
| spec | lane | ff | 74 | 1957 | 1883 | 3393 |
| spec | sampler_mc | tt | 74 | 895 | 821 | (517 alone) |
| spec | sampler_mc | ss | 74 | 790 | 716 | |
| spec | sampler_mc | ff | 74 | 1025 | 951 | |
| spec | dline | tt | 74 | 883 | 809 | 399 |
| spec | dline | ss | 74 | 919 | 845 | 421 |
| spec | dline | ff | 790 | 1988 | 1198 | 402 |
| spec | channel | tt | 883 | 891 | 8 | |
| spec | model | tt | 891 | 2857 | 1966 | 1361 |
| spec | model | ss | 895 | 2802 | 1907 | 1317 |
| spec | model | ff | 919 | 2895 | 1975 | 1405 |
| spec | lane | ss, wirescale 2 | 1025 | 2877 | 1852 | 3313 |
| spec | logic | - | 1788 | 1972 | 184 | |
| spec | pcpd | tt | 1873 | 2598 | 725 | 641 |
| spec | pcpd | ss | 1957 | 2631 | 674 | 637 |
| spec | pcpd | ff | 1972 | 2680 | 707 | 680 |
| fault logic_vote_sign | logic | - | 2896 | 2994 | 97 | |
| fault rx_dline_swapped_bits | dline | tt | 2896 | 3131 | 234 | 417 |
| fault rx_dline_swapped_bits | dline | ss | 2896 | 3154 | 257 | 463 |
| fault rx_dline_swapped_bits | dline | ff | 3131 | 3378 | 247 | 473 |
| fault rx_pcpd_steering_swap | model | tt | 2896 | 3696 | 800 | 1354 |
| fault rx_pcpd_steering_swap | model | ss | 2896 | 3637 | 741 | 1293 |
| fault rx_pcpd_steering_swap | model | ff | 3638 | 4469 | 832 | 1462 |

Inside a lane bench (tt): characterisation 652 s wall (1171 CPU s), training 16 s, then the two
transistor runs 1127 s wall (2070 CPU s, 6.4 CPU s a simulated bit). The characterisation's own
cost table (fit.json) and the accounting of the same characterisation run alone (below) split it
as: the seven decks (front, strobe and tx at vdd and vdd - 35 mV, amp) 271 CPU s, the delay line's
128-code sweep 447, the detector (pilot, main deck, mismatch and sampler decks) 418, the sampler's
trip table 218.

The whole run used about **27,500 CPU s** (the machine's 28,370 less about 900 of measurements run
beside it): on a 2-core machine that is at least 3.8 hours.

**How signoff schedules** (seen in this run): it starts the benches in the order of the rows, one
bench a core, so 8 at once (lane tt, ss, ff, sampler_mc at three corners, dline tt and ss), then
dline ff, channel, model at three corners, the doubled-wire lane, logic and pcpd as slots free.
Each fault then reruns its row's bench with two slots (`signoff run --only =spec -j 2`): the
steering fault's model tt and ss together, then ff alone.

**The longest path**: the doubled-wire lane could start only when seven benches ahead of it had
ended; the sampler_mc and dline benches it waited for ran at a lower priority behind the lanes
(716 to 1198 s for about 400 to 520 CPU s each), so it started at 1025 s and ended at 2877 s.
The model benches, niced behind the lanes, ended at 2802 to 2895 s: their characterisation ran
two ngspice at a time and one part after another (decks, then the delay line, the sampler, the
detector). Then the fault check: 1575 s, the steering fault's model ff alone from 3638 s to 4469
s, on two ngspice, with the machine's other six cores idle (load 1 to 2).

## One lane alone and with seven others beside it

The first 0.8 ns of the tt lane deck (1973 BSIM-CMG devices, KLU, 1 ps step; 949 time points,
3402 Newton iterations), `/usr/bin/time ngspice -b`: alone 52.0 s; eight copies at once on the 8
cores 70.4 to 76.3 s each (1.35 to 1.47 times). In the whole run above, with about 16 ngspice on
the 8 cores, the lane runs took 6.1 to 6.7 CPU s a simulated bit. And a whole lane alone: `make
lane CORNER=tt` on a clean clone of 6d39266 (empty HOME, nothing else running) took 1380 s wall:
288 s of characterisation (269 s) and training, then the two lane runs side by side, 1085 s wall,
2156 CPU s, **6.66 CPU s a simulated bit** (15,623 time points and 57,120 Newton iterations a run,
as in the whole run), with the same figures as the whole run (0 errors in 272 bits, 392.74 mV,
0.19 ps, 0.3244 pJ/b). So on this machine a whole lane run costs the same CPU alone as beside
fifteen other ngspice; only the first 0.8 ns of eight copies started together cost up to 1.4
times more. Side-by-side benches are not what makes sign-off slow: eight of them do about eight
times the work of one. The 2.0 to 2.5 CPU s a bit of the earlier notes (notes/lane-run-cost.md,
on the machines of those sessions) are not reproduced on this one, where one Newton iteration of
the lane costs about 10 us a device (19.7 ms for the 1973 devices): the same work takes about
two to three times as long here, and so does sign-off. What shortens it on a given machine is keeping
every core busy, the longest chains first, and less simulation.

## What was changed (commits 7cd9dca and 6d39266)

Every row, corner, fault, mismatch sample, compared bit, limit and the 1 ps step stay as they
were; no figure is computed in another way.

1. A bench uses the machine's cores. `catrak.spice.run` holds each bench process to
   `catrak.spice.jobs()` ngspice at once (the cores the process may run on, or `$CATRAK_JOBS`),
   and the benches size their pools to it instead of two.
2. The characterisation runs its parts beside its decks: the delay line's sweep, the detector's
   decks and the sampler's trip table start with the seven decks, not after them. Its fit is
   unchanged: the tt characterisation run this way gave a `fit.json` equal, number for number,
   to the one of the whole run above. Alone on 8 cores it took 299 s wall (1363 CPU s); its
   longest chains are the detector's pilot and main deck (11 + 258 s) and the delay line's fixed
   run and first sweep range (24 + 217 s).
3. The detector's main deck, its mismatch decks and (in the pcpd bench) the vote deck run side by
   side, not the vote deck after the mismatch decks.
4. The delay line's sweep stays two transients (`catrak.dline.SWEEP_RANGES`): the table was read
   with that split, and more ranges would add settling edges.
5. `make lane` runs the lane bench through `signoff sim ... --at wirescale=1` (one lane; signoff
   judges its rows) and shows the bench's progress lines (stage, corner, elapsed) as it runs; a
   corner that is not in the locked file is refused with the names of those that are, leaving no
   run folder.
6. Priorities follow the schedule above: the lanes and the benches of the first rows (sampler_mc,
   dline, channel) run at full priority, so that the seven benches ahead of the doubled-wire lane
   end early; model, pcpd and logic, which start later, run behind them (nice 10) and fill the
   cores that the lanes' runs leave.

A rough model of the schedule (CPU shares by nice weight, signoff's slot order, the costs of the
table) gave 4980 s for the old settings and 3860 s for these; it is not a measurement.

## The whole run after the change

`bash .ci/run` on a clean clone of d5ecad8 (the change above; cells, benches and limits as in
57a50e4), set up as before: SIGNOFF OPEN (26 of 32 items passed, the six flow rows not built),
exit 0, **3635 s** (60.6 minutes; 4470 s before on the same machine): the tests 56 s (354
passed), the spec check 2713 s, the fault check 863 s (1575 s before; 3 of 3 caught). Every
figure of every bench is the same as in the run before (lanes, model, sampler_mc, dline, pcpd,
channel, logic). CPU seconds here are the kernel's process accounting of each bench's process
tree (the bench's own figures, where it prints them, agree within a few per cent).

| phase | bench | corner | start s | end s | wall s | CPU s |
|---|---|---|---:|---:|---:|---:|
| spec | sampler_mc | ff | 60 | 415 | 356 | 428 |
| spec | sampler_mc | ss | 60 | 367 | 307 | 326 |
| spec | sampler_mc | tt | 60 | 399 | 339 | 397 |
| spec | dline | tt | 60 | 727 | 667 | 360 |
| spec | dline | ss | 60 | 736 | 676 | 378 |
| spec | lane | ss | 60 | 2137 | 2077 | 3007 |
| spec | lane | ff | 60 | 2367 | 2307 | 3490 |
| spec | lane | tt | 60 | 2282 | 2222 | 3275 |
| spec | dline | ff | 367 | 834 | 467 | 347 |
| spec | channel | tt | 399 | 408 | 9 | 2 |
| spec | model | tt | 408 | 2638 | 2230 | 1325 |
| spec | model | ss | 415 | 2612 | 2197 | 1270 |
| spec | model | ff | 727 | 2694 | 1967 | 1406 |
| spec | lane | ss, wirescale 2 | 736 | 2358 | 1622 | 2983 |
| spec | logic | tt | 834 | 1957 | 1123 | 113 |
| spec | pcpd | tt | 1959 | 2720 | 761 | 646 |
| spec | pcpd | ss | 2138 | 2716 | 578 | 614 |
| spec | pcpd | ff | 2282 | 2773 | 491 | 677 |
| fault rx_dline_swapped_bits | dline | tt | 2774 | 3009 | 235 | 443 |
| fault rx_dline_swapped_bits | dline | ss | 2774 | 3019 | 245 | 476 |
| fault logic_vote_sign | logic | tt | 2774 | 3118 | 344 | 123 |
| fault rx_pcpd_steering_swap | model | ss | 2774 | 3349 | 575 | 1348 |
| fault rx_pcpd_steering_swap | model | tt | 2774 | 3351 | 577 | 1399 |
| fault rx_dline_swapped_bits | dline | ff | 3009 | 3242 | 233 | 449 |
| fault rx_pcpd_steering_swap | model | ff | 3349 | 3635 | 286 | 1393 |

The whole run used **26,900 CPU s** (`/proc/stat`): the spec check's benches 21,045, the fault
reruns 5,631, the tests and signoff the rest; the cores were busy from 300 s to 2540 s without a
break. On 2 cores that CPU is at least 3.7 hours.

What moved:
- The benches that gate the doubled-wire lane's start ended early (sampler_mc at 307 to 415 s,
  dline tt and ss at 667 to 736 s against 716 to 951 and 809 to 845 s), so it started at 736 s
  (1025 s before) and ended at 2358 s (2877 s before).
- The fault check: the steering fault's model reruns took 575 s (tt, ss side by side) and 286 s
  (ff alone) against 741 to 800 and 832 s: the characterisation runs its parts side by side on the
  cores that the fault check leaves idle.
- The lanes' characterisation took longer in the spec check (770 to 808 s wall against 625 to
  677 s), sharing the cores at full priority with sampler_mc and dline; and the model benches,
  behind the lanes, ended last (2612 to 2694 s), as before. The spec check is no shorter (2713 s
  against 2821 s): it was already CPU-bound, and is now busy on every core for all but its first
  and last few minutes.

## Where it stands, and what 45 minutes would take

On this machine the run is within 8 % of what its CPU allows on 8 cores (26,900 / 8 = 3360 s):
scheduling has little left to give. At most 45 minutes (2700 s) needs at least a fifth less
simulation with every row, corner, fault, sample and compared bit kept. The shares: the eight lane
runs (two a lane bench, 130 bit times after 2.5 ns each, 6 to 7 CPU s a bit) about 8,400 CPU s;
the characterisation, run by the four lane benches, the three model benches and the three model
reruns of the steering fault, 1,000 to 1,400 CPU s each, about 12,400 in all (alone at tt: its
delay-line sweep 447, the detector 418, the decks 271, the sampler's trip table 218); the
delay line's sweep in the dline bench and its fault reruns 2,450; pcpd 1,940; sampler_mc 1,150.
Benches share no results, so the lane and the model bench each characterise the same corner.
The CPU of the same work differs between machines: the earlier sessions' whole runs of about
30 minutes (notes/lane-run-cost.md) ran the lanes at 2.1 to 3.5 CPU s a bit, and the landing run
of 57a50e4 took 6485 s on CI's machine against 4470 s here. Not tried, each with its cost: a
sampler trip table searched about a prediction from its end codes (about 30 % of that part, but
each trip moves within its 0.31 mV resolution), a shorter settling time in the lane runs (2.5 ns
of each run's 13.5 ns; the demuxes' first clkout edge comes at 1.8 ns at ss), fewer devices in the
lane deck (its 15 bench drivers and their kit buffers are 262 of its 1973 devices).

Tried once and not used: a looser Newton tolerance in the lane runs. Run 0 of the tt lane with the
whole run's codes and fit (`python3 -m catrak.lane --corner tt --fit FIT --codes CODES --options
klu,reltol=2e-3 --only 0`, on 938bbb3, alone) against the same run at the default reltol of 1e-3:
the same sampler decisions (66 and 66) and eye (397.35 mV, 0.9062 UI), cki's edges within
0.093 ps, but ckib's up to 1.149 ps off, so it fails the reference check (clock edges within
0.2 ps); and it saved nothing: 55,529 Newton iterations against 57,120, 1124 CPU s against 1078 s
for the default run alone.

## The block characterisation: where its CPU goes, and what was cut

catrak.characterise runs ten times in a whole run (the four lane benches, the three model benches
and the steering fault's three model reruns). Each ngspice run now leaves a record
(`spice_runs.jsonl` in its folder, catrak.spice.record_run): the process's own CPU seconds
(os.wait4), its wall seconds and ngspice's `rusage all` counts (Newton iterations, the operating
points' included, and transient time points). fit.json's `cost.ngspice` sums them by deck and
part. ngspice's own "Total analysis time" is its clock, not its CPU: with 16 ngspice on the 8 cores
its sum over a characterisation was 1375 s against 1048 CPU s of the process, so the CPU columns
below are os.wait4's (or, in the first table, the analysis time at a load of 3 to 6, where the two
agree within 4 %).

### One characterisation alone at tt (before)

`CATRAK_JOBS=3 python3 -m catrak.characterise --corner tt --out build/char/tt_base` on 29dd72b
with the records added (`rusage all` added to the amp, delay-line, detector and sampler decks);
other benches of other work ran beside it (load 3 to 6 on the 8 cores). 405 s wall, 1194 CPU s of
the process (`/usr/bin/time`), of which ngspice 1148 s in 49 runs. Its fit.json equalled the
tt lane's fit.json of the whole run of 98d6a54 number for number.

| deck or part | runs | ngspice s | Newton iterations | of them transient | time points |
|---|---:|---:|---:|---:|---:|
| front_v0 (pulse deck, vdd) | 1 | 31.5 | 18493 | 16363 | 5207 |
| front_v1 (pulse deck, vdd - 35 mV) | 1 | 29.1 | 12285 | 10592 | 3403 |
| strobe_v0 | 1 | 57.1 | 7313 | 7313 | 2065 |
| strobe_v1 (vdd - 35 mV) | 1 | 58.6 | 7172 | 7172 | 2065 |
| tx_v0 | 1 | 23.0 | 6711 | 6711 | 2171 |
| tx_v1 (vdd - 35 mV) | 1 | 23.0 | 6721 | 6721 | 2171 |
| amp (DC sweep) | 1 | 0.4 | 5608 | 0 | 0 |
| decks together | 7 | 222.7 | 64303 | 56872 | 17082 |
| dline fixed code 0 | 1 | 21.5 | 7408 | 7197 | 2185 |
| dline fixed code 127 | 1 | 21.7 | 7007 | 6821 | 2185 |
| dline sweep, codes 0..68 | 1 | 166.9 | 53879 | 53668 | 15582 |
| dline sweep, codes 69..127 | 1 | 161.2 | 48573 | 48372 | 14992 |
| delay line together | 4 | 371.3 | 116867 | 116058 | 34944 |
| pcpd pilot deck | 1 | 6.8 | 4841 | 4841 | 1471 |
| pcpd main deck (g1, c1, c2, se, so) | 1 | 214.6 | 30543 | 30543 | 9001 |
| pcpd mismatch deck (15 copies) | 1 | 80.0 | 2821 | 2821 | 789 |
| pcpd sampler offset searches | 2 | 43.9 | 15177 | 15177 | 4778 |
| detector together | 5 | 345.3 | 53382 | 53382 | 16039 |
| sampler trip table (32 codes, 245 steps) | 32 | 202.2 | 462167 | 404913 | 138670 |
| sampler clk to q | 1 | 6.8 | 19651 | 19461 | 6938 |
| sampler together | 33 | 209.0 | 481818 | 424374 | 145608 |
| all | 49 | 1148.5 | 716370 | 648686 | 213673 |

Every deck runs at the 1 ps largest step, so its time points follow its simulated time (about one
a ps, a little more after the sources' breakpoints), and its cost is time points times iterations
times devices: the strobe deck (nearly 1000 devices: the delay line, the strobe receiver, both samplers
and the detector as clock loads) costs 28 ms a time point, the front deck 6 ms, the detector's
main deck (about 850 devices in five groups) 24 ms, its mismatch deck (15 detectors) 100 ms. The operating points
cost 12 % of the sampler's iterations (each bisection step starts from its own DC point: Newton
fails, dynamic gmin stepping converges, 234 iterations a step) and 12 % of the front deck's
(Newton, dynamic and true gmin stepping fail, source stepping converges).

### What the lane bench reads of its characterisation

Training (catrak.train runs model.slice.Slice with no supply ramp) reads every section of the fit:
the victim and crosstalk pulses and the amplifier's transfer (pulse, amp), the timing (tx, timing:
eye_minus_cki, eye_minus_ckib, eye_minus_cki_t6, dq_ps_per_mv through the supply droop's jitter),
the whole delay table (the eye scan walks the codes), the whole trip table (the trim search), the
detector's gain, nulls, cal steps, capture range, sampling instants and offset sigma (bits 1 to 15
draw their detector offsets from it, which the training's calibration and tracking steps see),
the jitter figures. The lane's own figures read the model's eye (model.eye.pd_eye: the
agreement rows), the bathtub (model.ber: sampler, jitter, dline.step_max_ps, pcpd.cal_ps,
timing.dq_ps_per_mv), the lock point's duty sensitivity (tx, timing, jitter) and the detector's
slopes, nulls, sampler offset and instants (the lock error's reading). docs/datasheet.md reads the
lane's fit.json and char_details.json (tx, pulse, amp, sampler, jitter, dline.delay_ps, the strobe
deck's segments at vdd). The one figure nothing of the lane reads is timing.dqs_ps_per_mv, the
strobe path's change with the supply, from the strobe deck at vdd - 35 mV: only a supply ramp reads
it (the sampling point's drift, model.slice.Slice.phase_ps; the model bench's ramp runs). But
model.fit.check required it to be a number, so every bench that loaded a fit needed it (it takes a
null since ddbb447, and the lane leaves the deck out).

`catrak.characterise(..., supply_strobe=False)` (`--no-supply-strobe`) leaves that deck out and
writes timing.dqs_ps_per_mv = null. Run at tt beside the runs of the next section
(build/char/tt_red): its fit.json equals the full one in every number but that one, and its
char_details.json lacks only strobe_vlow. With model.fit.check taking a null there and Slice
refusing a ramp on such a fit (a four-line change in model/fit.py and model/slice.py, applied in a
scratch copy of the tree only), catrak.train on the reduced fit gave the same codes.json as on the
full fit (dline 65, trim, cal, steps, 6.044 us, eye, every field), and `python3 -m catrak.lane
--corner tt --reanalyse --fit REDUCED --codes CODES` on a copy of the whole run's tt lane folder
printed all 146 figures of that run's figures.txt unchanged (wall times aside), as the full fit
does. With the unchanged model, catrak.train refuses the reduced fit ("timing.dqs_ps_per_mv must be
a finite number"), so the lane keeps the deck (catrak/lane.py LANE_SUPPLY_STROBE = True) until the
model takes the null. It would save the lane bench 71 CPU s a characterisation (strobe_v1 below).

### Cuts (figures before and after, number by number)

1. The sampler's trip table (catrak.sampler_mc.trip_table). Each of the 32 codes was a bisection
   of +-80 mV in 9 halvings, every step a 3-decision transient from its own DC point. Codes 0 and
   31 are now searched in full first; for every other code the trip is predicted on the straight
   line between them (the binary-weighted trim is straight within 0.77 mV at tt, 1.09 ss, 1.03 ff,
   1.37 ss with doubled wires), and a step whose input lies more than 4 mV from the prediction is
   taken as above or below the trip without its transient. So the search takes the same steps as
   before and ends at the same trip as long as the trip lies inside the band; a trip found closer
   than 2 mV to the band's ends (decisions within 2 mV of the trip are the only uncertain ones,
   the memory window being 0.5 mV) is searched again in full. Transients: tt 146 instead of 245,
   ss 107 of 209, ff 141 of 241, ss with doubled wires 99 of 195, no search again in full. The
   32 trips and clk_to_q_ps at all four corners (`python3 -m catrak.sampler_mc --table`, and
   trip_table on the doubled-wire header) equal those of the whole run's lane fits number for
   number. At tt: 277289 Newton iterations and 82636 time points instead of 462167 and 138670
   (-40 %); CPU 124.1 and 117.3 s against 198.7 s in the side-by-side runs below.
2. The detector's mismatch deck (catrak.pcpd.timing_mc_deck) ran a whole period past its last
   read; it now ends 30 ps after the last window the analysis searches (3 UI after the last
   cycle's cki rise, which lies within 20 ps of its place). A transient's prefix does not depend on
   its stop time here (1 ps largest step, the same breakpoints): the deck's rows (each copy's edge
   offsets, capacitor differences and common mode at both points) were equal to the old deck's,
   and only the last two of its 1194 linearised samples differ. 720 time points and 2564
   iterations instead of 789 and 2821 (-9 %). offset_sigma_ps and every other detector figure
   unchanged.

Before and after side by side: the old tree (29dd72b, with catrak/spice.py of this change for its
run records), this tree, and this tree with --no-supply-strobe, all three at once at tt with
CATRAK_JOBS=3 (load 10 to 13 on the 8 cores, so every deck cost about 10 to 30 % more CPU than
alone, and the same deck varied by up to a third between the three runs):

| deck or part | before: CPU s | after: CPU s | lane, no supply strobe: CPU s | before / after: iterations, time points |
|---|---:|---:|---:|---|
| decks (7; 6 in the last column) | 267.2 | 271.9 | 197.2 | unchanged |
| delay line (4 runs) | 410.5 | 390.0 | 416.9 | unchanged |
| detector (5 runs) | 364.9 | 352.7 | 361.6 | 53382, 16039 / 53125, 15970 |
| sampler (33 runs) | 208.3 | 132.0 | 127.1 | 481818, 145608 / 296940, 89574 |
| all ngspice | 1251.1 | 1146.5 | 1102.9 | 716370, 213673 / 531235, 157570 |
| the process (`/usr/bin/time`, user + system) | 1294.5 | 1197.1 | 1148.1 | |
| wall | 713 s | 685 s | 668 s | |

Every figure of the after fit.json equals the before one (and the whole run's tt lane fit)
number for number; the lane column's differs only in timing.dqs_ps_per_mv (null).
`signoff sim signoff/catrak.toml model --corner tt` on this tree (CATRAK_JOBS=3, load 3 to 8):
438 s wall, its characterisation 1248 CPU s (delay line 432, detector 401, decks 227, sampler
133), and every figure it printed and its fit.json equal those of the whole run of 98d6a54 at tt;
the same decks cost up to 15 % more CPU here than in the side-by-side runs, so the CPU columns
compare only within one table.

So one characterisation: before 1294 CPU s, after 1197 (-7.5 %), the lane's with the supply strobe
deck left out 1148 (-11.3 %). For the whole run's ten characterisations (about 12,400 CPU s, the
measured shares applied): about 11,470 CPU s after (-930), or 11,280 (-1,120) with the lane's
deck left out, 3.5 to 4.2 % of the whole run's 26,900 CPU s: 2 to 2.5 minutes of its 60 on 8
cores. The aim of 45 minutes needs about 6,700 CPU s less: these cuts are a seventh of it.
The sampler_mc bench (its mismatch samples search without a band), the dline bench and the pcpd
bench gain nothing from this but the pcpd bench's shorter mismatch deck (its rows unchanged).

### Tried and not used

- The detector's main deck as two decks (c1 and c2; g1, se and so), since one deck runs as long
  as its longest group (c1, 35 cycles) while g1, se and so end after 20 to 23: 20 % fewer device
  iterations, but the figures moved with the time steps (the odd sampler's instants by -0.62 and
  +0.58 ps, null_ps by +0.09 ps, cal_ps by up to 0.03 ps): beyond the 0.2 ps of the reference
  check, and the training would see another fit.
- The sampler trip table's DC points without the direct Newton attempt (`option noopiter`): the
  same trips at tt, clk_to_q_ps in its 9th digit moved, and only 4 % fewer iterations.
- An earlier window in the strobe deck (its edges are read after 1.3 ns of its 1.9 ns; not run):
  cki against douts at tt still drifts, 24.07, 23.78, 23.71 and 23.67 ps on alternate periods
  from 0.69 ns to 1.69 ns, so an earlier window would move eye_minus_cki by about 0.1 ps.

### Where the rest is

After these cuts a characterisation at tt is the delay line's sweep and fixed runs (34 %), the
detector (31 %; its main deck alone 20 %), the seven decks (24 %; the two strobe decks 13 %) and the
sampler (12 %). The sweep measures each code on one clock edge, and 62 of the 68 steps between the codes
of its first range take one period (5 take two, 1 three), the fixed runs hold FIXED_TAIL = 0.85 ns after their last edge
(at tt the last arrival is 386 ps after it; the tail is sized for ss with doubled wires), and the
main deck's three short groups idle while c1 and c2 finish. None of these is cut without moving a
figure or a check of the sweep.

## The whole runs of e9b0d8b and 93f1698: the machine's speed moves

Two whole `.ci/run` on clean clones, an hour apart, with the cuts above (the trip table, the
mismatch deck, the lane without the strobe deck at vdd - 35 mV) and the CPU-seconds limit of
catrak.spice.run (notes/ci-time-out-wall-seconds.md):

| run | wall | tests | spec check | fault check | ngspice CPU, spec check | CPU of the whole run |
|---|---:|---:|---:|---:|---:|---:|
| e9b0d8b | 3166 s | 131 s | 2409 s | 623 s | about 16,300 s | not read |
| 93f1698 | 4142 s | 113 s | 3126 s | 899 s | 23,400 s | 30,700 s (/proc/stat), 28,780 of it ngspice |
| f018eb6 | 3634 s | 116 s | 2844 s | 670 s | 21,380 s | not read; ngspice 25,460 s (its runs' records) |

93f1698 differs from e9b0d8b only in the logic's crossing (one FIFO) and its three cocotb benches;
every figure of the two runs is the same, and so is every ngspice run's count of Newton iterations
and time points (spice_runs.jsonl). A lane run of 56,570 iterations and 15,700 time points took
883 CPU s in the first and 1222 CPU s in the second: the same work cost 38 % more CPU an hour
later, on the same 8 cores with nothing else running (steal time 59 s over the run). So whole-run
seconds on this machine compare two runs to within about 40 % only; Newton iterations and time
points do not move, and a cut is to be judged by them. At the second run's speed the run's CPU
needs at least 64 minutes on 8 cores; at the first's, about 47.

## The run of f018eb6: the order of the benches, and where the flow bench would start

From the run folders' times (seconds after the first bench started): the first eight slots went to
the lanes at tt, ss and ff, the three sampler_mc and the delay line at tt and ss; then as slots
freed, the delay line at ff (336 s), channel (359 s), model tt, ss, ff (372, 736, 750 s), the
doubled-wire lane (752 s), logic (834 s), and pcpd tt, ss, ff (2221, 2327, 2418 s, as the lanes
ended). That is the order of the rows (the locked file's, then the project's own pcpd rows). Each
fault reran its bench two corners at a time after the spec check (2847 s): the steering fault's model
bench at tt and ss (about 470 s), then at ff (195 s), the longest chain of that phase.

ngspice CPU by part, from spice_runs.jsonl (25,460 s in all): the lanes' transistor runs 8,640; the
characterisations' delay-line sweeps 2,750 (seven characterisations) and the dline bench's and its
fault's sweeps 2,330; the characterisations' detector decks 2,580 and the pcpd bench 2,060; the model
benches 3,890 and the steering fault's reruns 2,860; sampler_mc 1,230.

The flow bench's rows come right after the logic bench's, so the flow takes the logic bench's slot
when it frees. Behind the lanes at nice 10, the logic bench held its slot from 834 s to 2431 s for a
few hundred CPU seconds of Icarus; it now runs at full priority (catrak/logicbench.py), so that the
flow, the longest chain after the lanes, starts about when the model benches have their slots.

## The run of c5861f6: the flow bench in the configuration

The whole .ci/run of c5861f6 on a clean clone, the first with the flow bench (four threads) and a
layout fault: 4,300 s (71.7 minutes), tests 123 s, spec check 3,524 s (32 of 32 items), fault check
648 s. The logic bench at full priority ran from 856 s to 1,146 s, and the flow took its slot at
1,147 s and ended at 3,651 s (2,505 s wall: placement 299 s and routing 1,838 s, against 155 s and
1,491 s alone): the last bench of the spec check, 360 s after the last pcpd bench. The spec check's
ngspice CPU was 22,460 s with the faults' (the same Newton iterations as f018eb6's 25,460: the
machine's speed again), and the flow's about 6,100 CPU s more. The fault check's longest chain is
still the steering fault's model bench, two corners at a time (469 s, then 175 s). The layout fault
of that run (the core utilisation typed as 300) stopped the flow in 98 s with no figure and failed
the fault check (notes/flow-fault-needs-a-figure.md); its successor reruns the whole flow and runs
with --release only.

## Every bench at one priority: tried and undone

A whole run's verdict hung on the load: on a machine that also ran other simulations, the model
bench at tt (nice 10 behind the lanes) reached its 60 minutes with its decks at a few per cent of
a core. The first change tried was to run every bench at one priority (no `behind_lane()` in the
model and pcpd benches) and give the model bench 90 minutes. In a whole `.ci/run` of f9e31da on a
clean clone (stopped at 1,600 s, nothing else running on the machine), the first eight benches
started at 390 s (after the tests), and then:

| bench | corner | start s | end s | wall s | f92aa3d (model niced): wall s |
|---|---|---:|---:|---:|---:|
| sampler_mc | ss | 390 | 921 | 531 | 297 |
| sampler_mc | tt | 390 | 954 | 564 | 315 |
| sampler_mc | ff | 390 | 1,510 | 1,120 | 695 |
| dline | tt | 390 | still running at 1,600 | > 1,210 | 677 |
| dline | ss | 390 | still running at 1,600 | > 1,210 | 706 |

With the three model benches' characterisations (up to 8 ngspice each) at full priority beside the
three lanes', about 40 ngspice shared the 8 cores, and the benches that free the slots the
doubled-wire lane, the logic bench and the flow wait for got a fifth of a core each. The flow
(about 2,600 s on four threads, the longest chain) would have started after about 2,500 s
instead of about 1,190 s, putting the run's end near CI's limit of 7,200 s. So the model and pcpd
benches run behind the lanes again (catrak/spice.py), and the model bench's `minutes` is 110
(it was 60): its longest wall time in a whole run, 2,943 s at tt in the run of f92aa3d, is 0.45 of
it, and 0.62 of it at the slowest speed this machine has shown (40 % slower), so 1.5 times that
slowest need fits (103 minutes). The whole run of cbe567e ran with 90 minutes (a longer time-out
can only turn a time-out into a finished bench, never a finished one into a failure). Its decks
still wait behind the lanes for most of its time; the time-out, not the schedule, is what leaves
room for a loaded machine.

## The landing run of 90f0db0: past 7,200 s; what was shared

**Seen.** CI's own run of 90f0db0 printed the tests (549 passed, 387 s) and the spec check (35 of
35 items passed, 5,899 s), and was stopped at its limit of 7,200 s in the fault check: the three
faults' reruns (the steering fault's model bench at three corners, two at a time, is the longest)
need more than the 914 s that were left. The machine ran the same decks at about twice the CPU of
the run of f92aa3d (the run of cbe567e above).

**Cause.** CPU, and the flow's late start. In every whole run the model bench characterised the
same three corners as the lane bench, from the same header, the same cells (signoff's cells file
differs only in its first comment line, naming the bench) and the same options but one (the lane
left out the strobe deck at vdd - 35 mV): three characterisations of 1,200 to 2,400 CPU s each,
run again, and the model benches held three of the eight slots for about 2,600 s of wall time
behind the lanes, so that the logic bench, and after it the flow (the longest chain after the
lanes), started late (the flow at 2,343 s in the run of cbe567e). The dline bench's 128-code sweep
is the characterisation's delay-line part again: its decks read the header and, of the cells,
rx_dline and dqs_dist only, which are the same text in both benches' cells files. And the tests
ran alone before sign-off, on one of the eight cores.

**Fix** (the figures and rows are unchanged; every simulation that ran still runs once a run).
- catrak/charshare.py: within one sign-off run, the first bench that asks for a characterisation
  runs it and the others with the same key wait for it (a lock) and take its fit.json and
  char_details.json; the key is the header's text, the cells' text without comment lines, the
  corner, every option, and the text of catrak/, model/ and bench/. The lane now runs the strobe
  deck at vdd - 35 mV too (LANE_SUPPLY_STROBE = True: about 70 to 140 CPU s, beside its other
  decks), so its characterisation is the model bench's. The store is the run's own folder
  (build/signoff/catrak/char_share; a fault's rerun has its own), which signoff empties with
  the run.
- The delay line's sweep (catrak.dline.sweep) the same way, keyed on the header, the text of
  rx_dline and dqs_dist and of all they instantiate (cells_closure), the codes, the jobs, vdd
  and the code; the dline bench prints the same figures, and its dline.json says where the
  sweep was made.
- `.ci/run` starts the tests beside the sign-off run and prints their output after it.

**Checked here** (not a whole run): tests/test_charshare.py (one run a key, a second bench that
waits for the first, another header, cells, corner, option or code text that runs its own, the
store's place, a failed run that stores nothing, a garbled entry that fails); the model bench under
a signoff-like environment with a planted lane entry took it (char/shared.json) and ran its model
on it; the dline bench run twice and a characterisation's sweep call in one run folder (below).

The dline check, at tt, in one scratch run folder with signoff's header and cells files of the run
of 90f0db0 (the environment signoff gives a bench set by hand): `python3 -m catrak.dline` ran the
sweep (450 CPU s, 245 s wall); the same bench in a second run folder of that run took it ("dline
sweep: taken from ...", waited 0 s) and printed the same figures, line for line, and the same
dline.json but for its shared_from; then catrak.dline.sweep called as the characterisation calls
it, with the lane's fifteen-cell file, took it too. A first try of that check, with this module's
text edited between the first bench's start and the second's, ran the sweep again in the second:
the code's text is in the key.

### The whole run of ce7d9d8 (the change above)

`bash .ci/run` on a clean clone of ce7d9d8, with `../shared` beside it, an empty HOME and CI=true,
nothing else running: **SIGNOFF PASS** (the lock, the spec check 35 of 35 items in 4,545 s, the
fault check 3 of 3 in 1,020 s), `make datasheet` from the run, and the whole script ended at
5,571 s (92.9 minutes), against 5,899 s for the spec check alone (and a fault check cut off at
7,200 s) in CI's run of 90f0db0. Every figure of every bench equalled the run of cbe567e (lanes,
model, training codes, rstfan). But CI failed: one test, `test_time_out_counts_cpu_seconds_and_keeps_a_log`,
held a 2-CPU-second ngspice run to 30 s of wall time, and beside the benches it took 31 s; and
the test process ran at nice 10 behind the benches for most of its 2,483 s, because a test called
the model bench's main(), whose behind_lane() lowered the whole process's priority. And the tests'
exit status was never written (`set -e` ended their subshell at the failure first), so the script
said "exit status missing". Fixed in d7d9150: the test reads its child's CPU (1.8 to 3.0 s; alone
2.00), tests/conftest.py keeps behind_lane() from renicing the test process, and the subshell
writes the status whatever it is (`set +e`).

Every bench and corner (start and end: seconds after `.ci/run` began, from signoff's
command.log.cmd and command.log; CPU: the bench's own ngspice runs from their records, so a bench
that took a shared result shows 0 and the bench that made it carries its CPU; the lanes' CPU
holds their characterisation; minutes: the bench's limit in signoff/catrak.toml):

| phase | bench | corner | start s | end s | wall s | ngspice CPU s | minutes | wall / limit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| spec | sampler_mc | tt | 5 | 528 | 522 | 599 | 45 | 0.19 |
| spec | sampler_mc | ff | 5 | 827 | 821 | 590 | 45 | 0.30 |
| spec | sampler_mc | ss | 5 | 504 | 499 | 534 | 45 | 0.18 |
| spec | dline | tt | 5 | 887 | 881 | 514 | 60 | 0.24 |
| spec | dline | ss | 5 | 892 | 887 | 561 | 60 | 0.25 |
| spec | lane | ff | 5 | 3052 | 3047 | 4230 | 110 | 0.46 |
| spec | lane | ss | 6 | 2818 | 2812 | 3316 | 110 | 0.43 |
| spec | lane | tt | 6 | 2956 | 2951 | 3522 | 110 | 0.45 |
| spec | dline | ff | 504 | 994 | 490 | 0 | 60 | 0.14 |
| spec | channel | tt | 528 | 543 | 15 | 0 | 30 | 0.01 |
| spec | model | tt | 544 | 1241 | 697 | 0 | 110 | 0.11 |
| spec | model | ss | 827 | 1221 | 395 | 0 | 110 | 0.06 |
| spec | model | ff | 887 | 1283 | 396 | 0 | 110 | 0.06 |
| spec | lane | ss_wirescale_2 | 892 | 3115 | 2223 | 3646 | 110 | 0.34 |
| spec | logic | tt | 994 | 1344 | 350 | 0 | 30 | 0.19 |
| spec | flow | tt | 1225 | 4550 | 3324 | 0 | 100 | 0.55 |
| spec | pcpd | tt | 1246 | 3430 | 2185 | 645 | 60 | 0.61 |
| spec | pcpd | ss | 1286 | 3417 | 2131 | 618 | 60 | 0.59 |
| spec | pcpd | ff | 1345 | 3439 | 2095 | 662 | 60 | 0.58 |
| spec | rstfan | tt | 2818 | 3152 | 334 | 258 | 30 | 0.19 |
| spec | rstfan | ss | 2956 | 3209 | 252 | 222 | 30 | 0.14 |
| spec | rstfan | ff | 3053 | 3312 | 260 | 245 | 30 | 0.14 |
| spec | rstfan | ss_wirescale_2 | 3115 | 3338 | 223 | 218 | 30 | 0.12 |
| fault logic_vote_sign | logic | tt | 4551 | 4838 | 287 | 0 | 30 | 0.16 |
| fault rx_dline_swapped_bits | dline | ss | 4551 | 4859 | 308 | 479 | 60 | 0.09 |
| fault rx_dline_swapped_bits | dline | tt | 4551 | 4835 | 283 | 416 | 60 | 0.08 |
| fault rx_pcpd_steering_swap | model | tt | 4551 | 5249 | 698 | 1375 | 110 | 0.11 |
| fault rx_pcpd_steering_swap | model | ss | 4551 | 5247 | 696 | 1347 | 110 | 0.11 |
| fault rx_dline_swapped_bits | dline | ff | 4835 | 5088 | 253 | 491 | 60 | 0.07 |
| fault rx_pcpd_steering_swap | model | ff | 5247 | 5569 | 322 | 1499 | 110 | 0.05 |

What moved against the run of cbe567e (the same design and benches, the same machine a few hours
earlier): the model benches ended at 1,221 to 1,283 s (they had not ended at 5,956 s), having
waited 107 to 418 s for the lanes' characterisations; the dline benches at tt and ss made the
sweeps that the lanes' characterisations took, and dline at ff took the lane's (994 s, against
1,844 s); the logic bench started at 994 s (1,844 s) and the flow at 1,225 s (2,343 s); the lanes
ended at 2,812 to 3,115 s (4,457 to 4,897 s). The flow is the longest chain: from 3,440 s, when
the last pcpd bench ended, to 4,550 s it ran alone on its four threads. The fault check is
1,020 s, its longest chain the steering fault's model bench (tt and ss side by side, 698 s, then
ff, 322 s); those reruns characterise in full (their cells are patched, and each fault's rerun
has its own store). Every bench ended within 0.61 of its limit (pcpd: 2,095 to 2,185 s of its 60
minutes, niced behind the lanes).


### The whole run of d7d9150 (CI green)

The same, on a clean clone of d7d9150 (the fixes above): **SIGNOFF PASS**, exit 0, in 5,555 s
(92.6 minutes): the tests beside the sign-off run, at full priority now, 566 passed in 1,120 s
(2,483 s at nice 10 in the run before); the spec check 35 of 35 items in 4,640 s; the fault check
3 of 3 in 906 s; every figure equal to the run of ce7d9d8 (lanes, training codes, model, flow:
setup +0.0396 / +0.2425 ns and hold +0.0474 / +0.0199 ns at ss / ff, rstfan, pcpd, sampler_mc,
dline). The lanes' characterisations took 887 to 942 s beside the other benches (642 s with
doubled wires); the tt and ss lanes took their sweeps from the dline benches, the ff lane made its
own and the dline bench at ff took it. Every bench ended within 0.61 of its limit.

| phase | bench | corner | start s | end s | wall s | ngspice CPU s | minutes | wall / limit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| spec | sampler_mc | ff | 8 | 816 | 807 | 567 | 45 | 0.30 |
| spec | sampler_mc | ss | 8 | 499 | 491 | 514 | 45 | 0.18 |
| spec | sampler_mc | tt | 8 | 529 | 520 | 584 | 45 | 0.19 |
| spec | dline | ss | 8 | 862 | 854 | 526 | 60 | 0.24 |
| spec | dline | tt | 8 | 847 | 839 | 483 | 60 | 0.23 |
| spec | lane | ff | 9 | 3084 | 3075 | 4281 | 110 | 0.47 |
| spec | lane | ss | 9 | 2760 | 2752 | 3285 | 110 | 0.42 |
| spec | lane | tt | 9 | 2914 | 2905 | 3563 | 110 | 0.44 |
| spec | dline | ff | 500 | 948 | 449 | 0 | 60 | 0.12 |
| spec | channel | tt | 529 | 544 | 14 | 0 | 30 | 0.01 |
| spec | model | tt | 544 | 1214 | 670 | 0 | 110 | 0.10 |
| spec | model | ss | 816 | 1195 | 379 | 0 | 110 | 0.06 |
| spec | model | ff | 848 | 1277 | 430 | 0 | 110 | 0.07 |
| spec | lane | ss_wirescale_2 | 863 | 3084 | 2221 | 3540 | 110 | 0.34 |
| spec | logic | tt | 949 | 1348 | 400 | 0 | 30 | 0.22 |
| spec | flow | tt | 1198 | 4649 | 3450 | 0 | 100 | 0.58 |
| spec | pcpd | tt | 1220 | 3433 | 2213 | 678 | 60 | 0.61 |
| spec | pcpd | ss | 1281 | 3426 | 2145 | 649 | 60 | 0.60 |
| spec | pcpd | ff | 1349 | 3455 | 2106 | 686 | 60 | 0.59 |
| spec | rstfan | tt | 2761 | 3104 | 343 | 255 | 30 | 0.19 |
| spec | rstfan | ss | 2914 | 3194 | 280 | 246 | 30 | 0.16 |
| spec | rstfan | ff | 3084 | 3346 | 262 | 259 | 30 | 0.15 |
| spec | rstfan | ss_wirescale_2 | 3084 | 3314 | 230 | 226 | 30 | 0.13 |
| fault logic_vote_sign | logic | tt | 4650 | 4971 | 321 | 0 | 30 | 0.18 |
| fault rx_pcpd_steering_swap | model | ss | 4650 | 5309 | 659 | 1212 | 110 | 0.10 |
| fault rx_pcpd_steering_swap | model | tt | 4650 | 5312 | 662 | 1247 | 110 | 0.10 |
| fault rx_dline_swapped_bits | dline | ss | 4651 | 4971 | 320 | 497 | 60 | 0.09 |
| fault rx_dline_swapped_bits | dline | tt | 4651 | 4951 | 301 | 442 | 60 | 0.08 |
| fault rx_dline_swapped_bits | dline | ff | 4951 | 5168 | 216 | 408 | 60 | 0.06 |
| fault rx_pcpd_steering_swap | model | ff | 5310 | 5555 | 245 | 1114 | 110 | 0.04 |

Where 45 minutes still lies: the flow's chain alone is 3,450 s here (1,926 s alone on four
threads, notes/flow-time-logic-size.md) and starts at 1,198 s, when the eighth of the fifteen
benches ahead of it ends; the fault check then adds its own chain of two model characterisations
(906 s). Not tried: more threads for the flow (its placement and routing could come out
otherwise, and its setup slack at ss is 0.0396 ns), a fault's rerun taking the spec check's
shared results for the parts its patch leaves as they were (the store of a fault's rerun is its
own).

## The release run of ce5d748

`signoff run signoff/catrak.toml --release` on a clean clone of ce5d748 (the design of d7d9150;
the commits between change the sharing store's code, tests, documents and pending), with
`../shared` beside it, an empty HOME and CI=true, nothing else running: SIGNOFF PASS, exit 0, in
6,310 s. The spec check took 3,984 s (35 of 35 items), the fault check 2,325 s (4 of 4 faults,
the layout's among them). Every figure equals that of the whole .ci/run of d7d9150. Start and end
are seconds after the run began; CPU and minutes as in the tables above:

| phase | bench | corner | start s | end s | wall s | ngspice CPU s | minutes | wall / limit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| spec | sampler_mc | tt | 1 | 388 | 386 | 467 | 45 | 0.14 |
| spec | sampler_mc | ff | 1 | 664 | 663 | 458 | 45 | 0.25 |
| spec | sampler_mc | ss | 1 | 377 | 375 | 402 | 45 | 0.14 |
| spec | dline | tt | 1 | 677 | 675 | 417 | 60 | 0.19 |
| spec | dline | ss | 1 | 687 | 686 | 445 | 60 | 0.19 |
| spec | lane | ff | 1 | 2520 | 2519 | 3566 | 110 | 0.38 |
| spec | lane | tt | 1 | 2396 | 2395 | 2971 | 110 | 0.36 |
| spec | lane | ss | 1 | 2278 | 2277 | 2784 | 110 | 0.34 |
| spec | dline | ff | 377 | 767 | 390 | 0 | 60 | 0.11 |
| spec | channel | tt | 388 | 402 | 14 | 0 | 30 | 0.01 |
| spec | model | tt | 402 | 972 | 570 | 0 | 110 | 0.09 |
| spec | model | ss | 664 | 968 | 304 | 0 | 110 | 0.05 |
| spec | model | ff | 677 | 1001 | 324 | 0 | 110 | 0.05 |
| spec | lane | ss_wirescale_2 | 687 | 2512 | 1825 | 2970 | 110 | 0.28 |
| spec | logic | tt | 767 | 1049 | 282 | 0 | 30 | 0.16 |
| spec | flow | tt | 971 | 3985 | 3014 | 0 | 100 | 0.50 |
| spec | pcpd | tt | 977 | 2869 | 1892 | 602 | 60 | 0.53 |
| spec | pcpd | ss | 1004 | 2880 | 1876 | 598 | 60 | 0.52 |
| spec | pcpd | ff | 1049 | 2901 | 1852 | 648 | 60 | 0.51 |
| spec | rstfan | tt | 2279 | 2555 | 276 | 230 | 30 | 0.15 |
| spec | rstfan | ss | 2397 | 2631 | 235 | 210 | 30 | 0.13 |
| spec | rstfan | ff | 2513 | 2773 | 260 | 254 | 30 | 0.14 |
| spec | rstfan | ss_wirescale_2 | 2520 | 2744 | 223 | 219 | 30 | 0.12 |
| fault flow_route_end_iteration | flow | tt | 3987 | 6310 | 2323 | 0 | 100 | 0.39 |
| fault logic_vote_sign | logic | tt | 3987 | 4277 | 290 | 0 | 30 | 0.16 |
| fault rx_dline_swapped_bits | dline | ss | 3987 | 4298 | 311 | 405 | 60 | 0.09 |
| fault rx_dline_swapped_bits | dline | tt | 3987 | 4273 | 285 | 366 | 60 | 0.08 |
| fault rx_pcpd_steering_swap | model | tt | 3987 | 4759 | 771 | 1220 | 110 | 0.12 |
| fault rx_pcpd_steering_swap | model | ss | 3987 | 4761 | 774 | 1205 | 110 | 0.12 |
| fault rx_dline_swapped_bits | dline | ff | 4273 | 4463 | 191 | 359 | 60 | 0.05 |
| fault rx_pcpd_steering_swap | model | ff | 4759 | 5068 | 310 | 1110 | 110 | 0.05 |

At this session's speed the lanes cost 2,784 to 3,566 CPU s (3,285 to 4,281 in the run of d7d9150)
and ended by 2,520 s; the flow, from 971 s, ended at 3,985 s, and the spec check with it. The
layout fault's rerun of the flow (its detailed router stopped after its iteration limit, 538
violations left) took 2,323 s, beside the other three faults (which ended by 5,068 s), so with the
layout fault the fault check is the flow's length again. The release run holds no tests; a whole
`.ci/run` runs no layout fault.

## Earlier whole runs: cbe567e (stopped) and f92aa3d (moved here from the README)

The README's section "The whole run" gave these two runs before the run of d7d9150 took its place.

**The run of this design (cbe567e, as far as it went).** `bash .ci/run` on a clean clone of cbe567e
(the design of this commit; later commits change comments, documents, pending and the model
bench's time-out only), with `../shared` beside it, an empty HOME and CI=true, nothing else running
on the machine. At the machine's speed of that session the same decks cost about twice the CPU of
the run of f92aa3d (sampler_mc at ss 683 CPU s against 330; the characterisation's front deck 4.48
ms a Newton iteration), so the run could not end within that session, and it was stopped there.
What it had reached (seconds after `.ci/run` began):
- the tests: 549 passed, 383 s; the lock comparison passed;
- the first eight benches started at 434 s; sampler_mc ended at 1,050 / 1,077 s (ss / tt); the lanes'
  characterisations ended at about 1,320 s, and each trained every step with delay codes 64 / 45 / 57
  (tt / ss / ff), trims 15 / 15, cal 7 / 6 / 7, before its two transistor runs;
- the logic bench ran from 1,844 to 2,343 s: 61 cases, 0 failures, 0 unknown outputs;
- the flow bench started at 2,343 s (1,186 s in the run of f92aa3d).
- after global routing the flow's own report gave -37.53 ps of setup slack at ss with the 5 % derate,
  at lock_chk's window count (its 18-bit ripple), which the commits after cbe567e rewrite as a
  carry select (notes/flow-setup-vote-tree.md);
- the four lanes' transistor runs ended at 4,457 to 4,897 s (transistors, 256 bits compared at each;
  the lanes' figures.txt, read before the run was stopped; signoff's judgement of them was not
  reached):

  | lane figure | tt | ss | ff | ss, wires x2 |
  |---|---|---|---|---|
  | errors in 256 bits | 0 | 0 | 0 | 0 |
  | eye height at the sampler input (mV) | 393.04 | 197.49 | 486.47 | 196.10 |
  | eye width (UI) | 0.8750 | 0.7188 | 0.9375 | 0.7031 |
  | lock error (ps) | 2.79 | 3.32 | 1.71 | 0.99 |
  | energy (pJ/b) | 0.3237 | 0.2578 | 0.4198 | 0.2643 |
  | model's eye (mV / UI; model) | 358.95 / 0.8799 | 190.17 / 0.7184 | 451.93 / 0.9441 | 186.83 / 0.7071 |
  | agreement, height / width (%) | 8.67 / 0.56 | 3.71 / 0.05 | 7.10 / 0.71 | 4.73 / 0.56 |
  | strobe TIE, lane / model (ps pp) | 9.86 / 10.90 | 15.64 / 16.16 | 5.90 / 5.34 | 15.33 / 16.15 |
  | 1e-12 margin: model's own / with the lane's TIE and lock error (UI) | 0.604 / 0.585 | 0.331 / 0.288 | 0.774 / 0.744 | 0.197 / 0.323 |

- rstfan at tt and ss ended (transistors; removal / recovery, worst of the 32 dividers, 12.56 / 69.17
  ps and 18.11 / 62.45 ps, one release edge, 0 failed checks; without the two 0.15 fF local loads the
  cell has since taken on rqa and rstlg);
- the flow's detailed routing, the model benches (niced behind the lanes; model at tt still running
  at 5,956 s), pcpd, and rstfan at ff and at ss with doubled wires had not ended when the run was
  stopped at 5,978 s; no fault ran.


`bash .ci/run` on a clean clone of commit f92aa3d (with `../shared` beside it and an empty HOME, on
this machine's 8 cores): **SIGNOFF PASS**, exit 0, in **4720 s (78.7 minutes)**: the tests 141 s
(478 passed), the lock comparison passed, the spec check 3686 s (32 of 32 items passed), the fault
check 889 s (3 of 3 planted faults caught), then `make datasheet` from that run. ngspice's CPU,
summed from the runs' records (`spice_runs.jsonl`: each run's CPU from wait4, its Newton
iterations and time points): 24,616 s; the flow bench's about 6,100 CPU s more (its logs). Beside
the run, and at the lowest priority once its lanes had ended, one flow run of the layout fault on a
copy shared the cores; the steering fault's last model bench took 267 s against 175 s in the run of
c5861f6 (4,300 s in all, the same benches). Every bench and corner (start and end: seconds after
`.ci/run` began, from signoff's command.log.cmd and command.log; CPU: the bench's ngspice runs from
their records; the logic bench runs Icarus and the flow OpenROAD, not ngspice):

| phase | bench | corner | start s | end s | wall s | ngspice CPU s |
|---|---|---|---:|---:|---:|---:|
| spec | sampler_mc | ss | 145 | 442 | 297 | 330 |
| spec | sampler_mc | tt | 145 | 460 | 315 | 371 |
| spec | dline | ss | 145 | 851 | 706 | 393 |
| spec | sampler_mc | ff | 145 | 840 | 695 | 367 |
| spec | dline | tt | 145 | 822 | 677 | 363 |
| spec | lane | tt | 145 | 2815 | 2669 | 3231 |
| spec | lane | ff | 145 | 2842 | 2697 | 3314 |
| spec | lane | ss | 145 | 2684 | 2539 | 3060 |
| spec | dline | ff | 442 | 944 | 501 | 388 |
| spec | channel | tt | 460 | 472 | 11 | 0 |
| spec | model | tt | 472 | 3415 | 2943 | 1193 |
| spec | model | ss | 822 | 3403 | 2581 | 1159 |
| spec | model | ff | 840 | 3490 | 2650 | 1226 |
| spec | lane | ss_wirescale_2 | 851 | 2888 | 2036 | 3044 |
| spec | logic | tt | 944 | 1185 | 242 | 0 |
| spec | flow | tt | 1186 | 3831 | 2645 | 0 |
| spec | pcpd | tt | 2684 | 3664 | 980 | 552 |
| spec | pcpd | ss | 2815 | 3660 | 845 | 526 |
| spec | pcpd | ff | 2843 | 3669 | 827 | 547 |
| fault logic_vote_sign | logic | tt | 3833 | 4145 | 312 | 0 |
| fault rx_dline_swapped_bits | dline | tt | 3833 | 4054 | 221 | 407 |
| fault rx_dline_swapped_bits | dline | ss | 3833 | 4055 | 222 | 424 |
| fault rx_pcpd_steering_swap | model | tt | 3833 | 4481 | 648 | 1173 |
| fault rx_pcpd_steering_swap | model | ss | 3833 | 4451 | 618 | 1171 |
| fault rx_dline_swapped_bits | dline | ff | 4054 | 4216 | 162 | 303 |
| fault rx_pcpd_steering_swap | model | ff | 4452 | 4719 | 267 | 1074 |

The longest path is now the flow: it takes the logic bench's slot (the rows after the logic's) at
1186 s and ends at 3831 s, after the lanes (their characterisation, training and two transistor
runs of 56,570 Newton iterations each) and the model and pcpd benches that run behind them (nice
10). The fault check starts after it; its longest chain is the steering fault's model bench, two
corners at a time. This machine's speed moves by up to 40 % between runs for the same Newton
iterations, so counts, not seconds, compare two runs. Where the time goes, what was changed and
what at most 45 minutes would take: notes/ci-cost.md; the time stands in `signoff/pending`
(ci_time).

## The sixteen bits on one strobe: what they add (the whole run of f2fc421)

`bash .ci/run` on a clean clone of f2fc421 with `../shared` beside it, an empty HOME and CI=true,
06:13 UTC on; for its first 15 minutes four runs by hand (a lane at tt, the model bench at tt, the
flow on four threads, the logic bench) ran beside it and were then stopped, so its wall times are
longer than a run alone would be. The spec check passed 44 of 44 items in 5,955 s (4,807 s for
f6d76f3); the timing of the whole run is in the README's section on this run. What the design
added, by bench (device-iterations printed by each bench; f6d76f3 from the table above):

| bench | f6d76f3 M | f2fc421 M | what changed |
|---|---:|---:|---|
| lane tt / ss / ff / ss_wirescale_2 | 318.4 / 294.2 / 335.0 / 228.6 | 370.8 / 337.1 / 383.0 / 261.9 | the lane's bit through rx_dskw (198 devices) behind rx_dqs_spine (24) on the strobe: the transistor runs 11 to 14 % more; the characterisation's part bits16 |
| of it characterisation | 85.4 / 80.5 / 85.7 / 123.1 | 106.3 / 100.3 / 106.7 / 145.1 | part bits16 (the sixteen-bit deck 7.0 M, the deskew table deck 8.9 M) and the strobe decks through the distribution and the deskew |
| model tt / ss / ff | 90.5 / 85.2 / 91.2 | 113.3 / 106.8 / 114.3 | the same characterisation |
| dline tt / ss / ff | 49.6 / 53.6 / 50.5 | 52.7 / 56.4 / 53.6 | each copy of the line drives rx_dqs_spine (notes/dline-bench-load.md) |
| dskw (new) tt / ss / ff / ss_wirescale_2 | | 31.6 / 29.7 / 33.0 / 29.2 | all 64 codes in two stepping decks and two supply decks |
| strobe16 (new) tt / ss / ff / ss_wirescale_2 | | 23.0 / 22.0 / 22.9 / 21.9 | the sixteen-bit deck twice and the table deck once |
| spec check | 2,017 | 2,484 | +23 % |

The fault check's reruns are fewer: the steering fault reruns the model bench at ss only
(track_ramp_ss) and the delay-line fault the dline bench at tt only (dline_monotonic_tt), where
each reran three corners before; the new deskew fault reruns the dskw bench at tt. The flow's logic
is 14 % larger (the per-bit deskew step): the flow bench ended at 4,236 s against 3,610 s.
Not tried yet, for the next cut: the deskew table from fewer codes (it is 8.9 M of each
characterisation's 16 M of part bits16 and of each sixteen-bit bench run), and a shorter deskew
chain (the sixteen bits need about +-5 ps of the cell's +-12 to +-24 ps).

## The strobe between its shields: the whole runs of 88a2bda and ae1549f

`bash .ci/run` on clean clones, `../shared` beside them, empty HOME, CI=true, one after the other on
this machine (8 cores), nothing else running during their spec checks: 88a2bda (the strobe's shields, the model bench's deskew codes first, the
crossing's skew row, rx_dqs_spine's root inverter at 13n/19p) 12:30 to 14:05 UTC, SIGNOFF PASS,
spec 45 of 45 in 4,995 s, faults 4 of 4 in 670 s, the whole run 5,671 s (699 tests passed); and
ae1549f (the same with the root inverter back at 14n/17p: notes/strobe-path-duty.md) 14:12 UTC on,
spec 45 of 45 in 5,593 s. The characterisation no longer runs the strobe_xt deck (the strobe's
deck between quiet shields gives its crosstalk): the lanes' characterisations 99.0 / 93.6 / 98.7 /
138.5 M at tt / ss / ff / ss with doubled wires (106.3 / 100.3 / 106.7 / 145.1 M for f2fc421), the
model benches 106.0 / 100.1 / 106.3 M (113.3 / 106.8 / 114.3 M). Device-iterations by bench
(each bench's printed ngspice_dev_iterations_m; the same in both runs within 0.7 M but the tt
lane, 359.9 M in 88a2bda's (the root inverter changes its strobe's edges), and the doubled-wire
rstfan run, which gave no figure in 88a2bda's):

| bench | f2fc421 M | ae1549f M |
|---|---:|---:|
| lane tt / ss / ff / ss_wirescale_2 | 370.8 / 337.1 / 383.0 / 261.9 | 362.5 / 329.8 / 374.0 / 254.9 |
| of it characterisation | 106.3 / 100.3 / 106.7 / 145.1 | 99.0 / 93.6 / 98.7 / 138.5 |
| model tt / ss / ff | 113.3 / 106.8 / 114.3 | 106.0 / 100.1 / 106.3 |
| dline tt / ss / ff | 52.7 / 56.4 / 53.6 | 52.7 / 56.4 / 53.6 |
| dskw tt / ss / ff / ss_wirescale_2 | 31.6 / 29.7 / 33.0 / 29.2 | 31.6 / 29.7 / 33.0 / 29.2 |
| strobe16 tt / ss / ff / ss_wirescale_2 | 23.0 / 22.0 / 22.9 / 21.9 | 23.0 / 22.0 / 22.9 / 21.9 |
| spec check | 2,484 | 2,430 |

The same work took longer in the second run: the lanes ended at 5,399 to 5,593 s against 4,833 to
5,000 s, and their ngspice CPU was 12 to 16 % more for the same device-iterations (tt 4,254 against
3,663 CPU s), with nothing run by hand beside either spec check; the cause was not measured
(88a2bda's fault check had a copy of the rstfan deck and three rstfan benches by hand beside it, so
its 670 s is no clean figure). The flow
ended at 3,913 s (3,661 s in 88a2bda's run).


## The whole run of fcb6526: the flow's threads wait passively

`bash .ci/run` on a clean clone of fcb6526 (the delay line with stronger shadows and bit6's weaker
turn-off, dline_live at two steps a pair, the lane's code dithering at its trained code, the
flow's OpenROAD with OMP_WAIT_POLICY=PASSIVE), `../shared` beside it, an empty HOME, CI=true,
nothing else running: SIGNOFF PASS, spec 49 of 49 in 2,617 s, faults 4 of 4 in 325 s, 813 tests
passed beside them (2,084 s at nice 10), `make datasheet` from the run; **2,944 s** in all, against
6,239 s for ae1549f on this machine. /proc/stat over the run: 22,516 CPU s busy (user 6,249, nice
15,860, system 389) of 23,552, idle 1,035 (f6d76f3's, the last whole run whose CPU was read, 42,800). Simulation: 3,060 M
device-iterations (spec check 2,822 M, against 2,430 M for ae1549f: the dline bench 258.5 M against
162.7, dline_live 129.6 M, the characterisations' delay table about twice its old size; fault check
238 M), in 15,318 ngspice CPU s: 5.0 us a device-iteration, against about 12 us beside the flow in
the earlier whole runs and 3.9 to 5.5 us in runs by hand. The flow bench ended at 1,613 s (3,913 s
in ae1549f's run, 2,079 s alone on an idle machine on eight threads in 34a1707's) with the same six
figures to the last digit; the lanes at 2,547 to 2,619 s. Start and end are seconds after
`.ci/run` began (signoff's command.log.cmd and command.log):

| phase | bench | corner | start s | end s | wall s | M dev-it | of it characterisation | ngspice CPU s |
|---|---|---|---:|---:|---:|---:|---:|---:|
| spec | logic | tt | 2 | 373 | 371 |  |  |  |
| spec | flow | tt | 2 | 1613 | 1610 |  |  |  |
| spec | sampler_mc | ss | 2 | 183 | 181 | 30.608 |  | 128.1 |
| spec | sampler_mc | tt | 2 | 216 | 214 | 37.561 |  | 156.1 |
| spec | lane | tt | 3 | 2574 | 2572 | 394.431 | 118.412 | 2119.0 |
| spec | lane | ss | 3 | 2547 | 2544 | 368.274 | 115.561 | 2002.5 |
| spec | lane | ss_wirescale_2 | 3 | 2619 | 2617 | 259.716 | 138.058 | 1366.3 |
| spec | lane | ff | 3 | 2596 | 2594 | 404.936 | 116.515 | 2192.8 |
| spec | sampler_mc | ff | 184 | 348 | 164 | 36.895 |  | 154.5 |
| spec | dline | tt | 217 | 969 | 752 | 83.056 |  | 381.9 |
| spec | dline | ss | 348 | 1219 | 871 | 94.136 |  | 430.4 |
| spec | dline | ff | 373 | 1100 | 726 | 81.319 |  | 380.1 |
| spec | channel | tt | 969 | 973 | 4 | 0.0 |  | 1.8 |
| spec | model | tt | 974 | 1650 | 676 | 125.906 |  | 599.8 |
| spec | model | ss | 1100 | 1739 | 639 | 122.346 |  | 591.9 |
| spec | model | ff | 1219 | 1709 | 490 | 124.588 |  | 597.1 |
| spec | pcpd | tt | 1613 | 1889 | 277 | 67.616 |  | 322.1 |
| spec | pcpd | ss | 1650 | 1908 | 258 | 64.194 |  | 303.7 |
| spec | pcpd | ff | 1709 | 1954 | 245 | 69.142 |  | 317.6 |
| spec | rstfan | tt | 1739 | 1996 | 256 | 29.032 |  | 153.9 |
| spec | rstfan | ss | 1890 | 2115 | 226 | 27.63 |  | 156.1 |
| spec | rstfan | ff | 1908 | 2129 | 221 | 30.156 |  | 165.8 |
| spec | rstfan | ss_wirescale_2 | 1954 | 2196 | 242 | 27.606 |  | 157.5 |
| spec | strobe16 | tt | 1996 | 2132 | 136 | 23.027 |  | 107.1 |
| spec | strobe16 | ss | 2115 | 2254 | 139 | 22.025 |  | 107.2 |
| spec | strobe16 | ff | 2129 | 2290 | 161 | 22.865 |  | 112.9 |
| spec | strobe16 | ss_wirescale_2 | 2133 | 2269 | 136 | 21.878 |  | 107.8 |
| spec | dline_live | tt | 2196 | 2355 | 158 | 42.095 |  | 189.2 |
| spec | dline_live | ss | 2255 | 2468 | 213 | 46.723 |  | 211.6 |
| spec | dline_live | ff | 2269 | 2440 | 171 | 40.798 |  | 180.0 |
| spec | dskw | tt | 2291 | 2414 | 123 | 31.575 |  | 127.1 |
| spec | dskw | ss | 2355 | 2460 | 106 | 29.699 |  | 118.3 |
| spec | dskw | ff | 2414 | 2514 | 100 | 33.037 |  | 132.0 |
| spec | dskw | ss_wirescale_2 | 2440 | 2525 | 85 | 29.228 |  | 118.1 |
| fault logic_vote_sign | logic | tt | 2620 | 2822 | 202 |  |  |  |
| fault rx_dskw_crossed_bits | dskw | tt | 2620 | 2819 | 199 | 31.577 |  | 139.5 |
| fault rx_dline_swapped_bits | dline | tt | 2620 | 2944 | 324 | 83.84 |  | 372.1 |
| fault rx_pcpd_steering_swap | model | ss | 2620 | 2938 | 318 | 122.351 |  | 616.6 |

**The wait policy.** libgomp's threads, with OMP_WAIT_POLICY unset, spin before they sleep
whenever they wait at a barrier or for work, and sign-off runs the flow's eight threads at full
priority beside ngspice runs at nice 5. Two tests on this machine, by hand:
- eight OpenMP threads of which one works between barriers (a scratch C program, gcc -O2
  -fopenmp, 110 s), beside seven workers that run the dline_live pilot deck again and again at nice
  5: spinning, 683 CPU s and 19,814 rounds, the workers 14 decks in 100 s; passive, 110 CPU s
  and 48,408 rounds, the workers 34 decks. Each deck's own CPU time differed little (19.6 against
  18.4 s; 14.4 s alone), so the spinning threads took the cores' time rather than slowing the
  ngspice runs' instructions;
- the stock gcd design on asap7 (make in $FLOW_HOME, NUM_CORES=8) beside eight busy loops at nice 5:
  a byte-identical 6_final.odb with 113.5 user CPU s against 140.3 and 100 s wall against 106; beside
  seven pilot-deck workers 124 against 137 CPU s, the workers' decks 18.7 against 18.4 CPU s
  (gcd's threaded stages are short).

What is measured: the flow bench ended 2,300 s earlier and the whole run's CPU halved with the
same figures. What is not: how much of the lower CPU a device-iteration (5.0 against about 12 us)
is the spinning threads' and how much the machine's own speed on the day (the same decks have
cost up to 38 % more CPU an hour apart on this machine: "The whole runs of e9b0d8b and 93f1698"
above). The cores were busy for 95.6 % of the run; the lanes were the spec check's last benches.

**The same settings an hour later.** `bash .ci/run` on a clean clone of db41017 (fcb6526 with the
documents from its run, the lane's interleave diagnostic pairing the demuxes' words by read time,
dskw_step_ff at 0.43 ps), set up the same way, 14:49 UTC on: SIGNOFF PASS, spec 49 of 49 in 3,701 s,
faults 4 of 4 in 370 s, 817 tests passed, **4,074 s** in all. Every figure of report.json equal to
fcb6526's run, the same device-iterations, merge_errors 0 at every lane; but 31,276 CPU s busy
(22,516 in fcb6526's run), ngspice 21,727 CPU s, 7.1 us a device-iteration (5.0), the flow ending
at 2,147 s (1,613 s) and the lanes at 3,578 to 3,701 s (2,544 to 2,617 s). With the same wait
policy the same work took 38 % more wall time: the machine's speed moves this much within an hour,
so these two runs (2,944 and 4,074 s, threads waiting passively) against ae1549f's 6,239 s
(spinning) do not separate the wait policy's share from the machine's speed.

