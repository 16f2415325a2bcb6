# RX reset: the sixteen bits' 32 demux dividers released on one strobe edge

**What was open.** The crossing (rtl/catrak_crossing.sv) takes the sixteen bits' words on one word
clock because every bit's two rx_dmx4 leave reset on the same ckib edge, while rx_rstsync was sized
and simulated for one bit's two demuxes (the transistor lane has one bit).

## Design (cells/rx_rstfan.sp)

One synchronous request and sixteen synchronisers, not one synchroniser and a tree to the 32 resets:

    arst --> rx_rstfan: ckr (replica of dqs_dist's ckib path on dqs_i) -> rx_rstsync (xgen) -> rqa
             -> A (3 fins) -> B_l, B_r (12 fins) -> two M4 spines, taps rq0..rq15
    rq<k> --> bit k's rx_rstsync (arst pin; clocked by bit k's own ckib) --> rst<k> --> its two rx_dmx4

- A tree from one synchroniser to the 32 NOR2 inputs would put its own delay (tens of ps at ss)
  into the dividers' window, which is about half a DQS_I period wide (after the odd divider's edge,
  at least about 25 ps before the even one's at ss, below). The 32 dividers' clocks also come from
  sixteen dqs_dist at sixteen points of the strobe's spine, with 12 to 33 ps between them (below).
- Sixteen rx_rstsync on an asynchronous arst could each resolve on a different edge and put a bit's
  clkout a whole DQS_I period off (a reasoning; not simulated).
- So arst is synchronised once (xgen), and the request rq reaches the sixteen rx_rstsync with a
  window of a whole period at their first flip-flop (166.7 ps, not about 80). Each bit's rx_rstsync
  then releases its own demuxes exactly as in the one-bit lane. The release comes four ckib falling
  edges after arst falls.
- The synchroniser's clock ckr is a replica of dqs_dist's ckib path (always-on TG, then an inverter)
  on dqs_i at the root, so it tracks the near bits' ckib (it leads bit 7's by 8.1 / 3.5 / 6.0 ps at
  ss / ff / ss with doubled wires). The request spine runs beside the strobe's spine, so a further
  tap is reached later by both.
- Geometry (an estimate, stated in the cell): sixteen DQ slices in a column at 10 um pitch, the
  strobe's slice in the middle, taps 5 to 75 um from the root on each side; minimum-width M4 for rq
  (20.3 ohm/um, 0.189 fF/um) and M6 for the strobe's spine in the bench (11.9 ohm/um, 0.176 fF/um),
  from the kit flow's layer RC table.

## Figures (python3 -m catrak.rstfan; bench/tb_rx_rstfan.sp, all real cells: 16 dqs_dist, rx_rstfan, 16 rx_rstsync, 32 rx_dmx4)

These runs were made before two local wire loads were added to the cell (0.15 fF x cscale x
wirescale on rqa, the synchroniser's output, and on its unused rstl output rstlg), which every local
net carries; the sign-off run's rstfan rows give the figures with them.

| | ss | ff | ss, wires x2 | tt |
|---|---|---|---|---|
| rq hold at the 16 rx_rstsync (min) | 53.57 ps | 26.08 ps | 79.91 ps | 35.68 ps |
| rq setup (min) | 108.94 ps | 135.81 ps | 85.37 ps | 126.27 ps |
| removal, 32 dividers (min; an odd one) | 18.11 ps | 9.53 ps | 24.13 ps | 12.56 ps |
| recovery, 32 dividers (min; an even one, bit 0) | 62.45 ps | 72.51 ps | 51.21 ps | 69.17 ps |
| the dividers' own need (removal / recovery), `--window` | -23.81 / 24.70 ps | -11.04 / 11.92 ps | -37.25 / 37.59 ps | -15.69 / 16.48 ps |
| left over (removal / recovery) | 41.9 / 37.8 ps | 20.6 / 60.6 ps | 61.4 / 13.6 ps | 28.3 / 52.7 ps |
| release edge (all 16 bits) | 5th ckib fall | 5th | 5th | 5th |
| every divider on its first edge after the release | yes | yes | yes | yes |
| strobe spine's skew over the 16 ckib | 19.93 ps | 11.96 ps | 33.15 ps | 15.73 ps |
| the 16 even clkouts' spread | 17.10 ps | 10.90 ps | 28.81 ps | 14.05 ps |
| odd clkout after even | 83.8-86.5 ps | 84.0-85.0 ps | 86.1-90.3 ps | 83.7-85.3 ps |
| CPU s of the deck (this machine, loaded) | 340.5 | 406.6 | 362.2 | 334.6 |

The same bench through signoff's environment (SIGNOFF_HEADER, SIGNOFF_NETLIST with only rx_rstfan,
rx_rstsync, rx_dmx4, dqs_dist and lc_dff, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER = ff, set by hand;
`signoff` itself was not run) gave the ff figures above exactly, in 339.3 CPU s, exit 0.

How to read the table:
- The margins are pin-level, as catrak.framing.reset_margins takes them: rst against the divider's
  ckn rising edges.
- "Need" comes from `python3 -m catrak.rstfan --window`: one bit's two rx_dmx4, with rst from a
  3-fin inverter moved in 7 bisection steps. It is the earliest release the odd divider does not
  take on the edge before it, and the latest one the even divider still takes on its first edge.
  The negative removal need means that the release may even come before the odd ckn edge: the NOR2
  and the master still miss it.
- The removal is set by each bit's rx_rstsync against its own ckib. It is the one-bit figure (17.6 /
  9.3 ps in rx_rstsync's header), whatever the request does.
- The recovery is set by dqs_i's high time at the tap, because the even divider's edge follows the
  odd one's by that much. The estimated strobe spine shortens that high time at the far bits: the
  worst recovery is always at bits 0 and 15.

## What failed on the way

1. **The strobe's spine with rx_dline's own driver did not swing at ss with doubled wires.** The
   first bench drove dqs_i with rx_dline's output stage (10n/13p, 34n/38p, sized for the lane's
   31.5 fF). The spine (150 um of M6, sixteen dqs_dist inputs, stubs) is about 54 fF at tt and
   92 fF at ss with doubled wires. There dqs_i reached only 0.51 V at the root, the far bits' ckib
   stood still, and the synchroniser's clock pulses were 36 ps wide; the request never fell
   (`rstfan: the request never falls`, exit 2). At ss and ff with the wires as drawn that bench
   passed: removal 18.12 / 9.53 ps, recovery 45.55 / 70.08 ps, skew 24.3 / 14.8 ps.
   *Fix in the bench:* a stand-in spine driver three times rx_dline's stage. *Not fixed in the
   design:* the strobe's distribution is not a block of this work. The lane's c15bits = 30 fF
   ("fifteen dqs_dist inputs plus wire") holds about 6 fF of wire, about 35 um of M6, while sixteen
   bits at 10 um pitch need about 150 um. So rx_dline's driver and the lane's strobe load are both
   short of a sixteen-bit spine as estimated here. The spine's 12 to 33 ps of skew is also a
   timing term for the sixteen bits' sampling, which the model does not hold.
2. **The bench stopped before the odd clkouts at ss with doubled wires** (`no rising edge after
   the release`). *Fix:* the deck runs 1.4 ns (it was 1.2).
3. **The window search read the wrong edge.** With `uic` the odd divider's ckn has a glitch at
   t = 0 (ckib starts at 0 V), so indexing ckn's rising edges put the odd edge a period early, and
   the bracket check failed. *Fix:* the edge is the first one after the sources' edge.
4. **The start-state bench with the tree had too few words.** The release comes two ckib edges
   later, so 5.3 ns gave 2 words after it, fewer than 3. *Fix:* 6.0 ns with `--tree`.

## A slow request driver, on a copy of the tree

The request drivers B_l and B_r were set to 1 fin (12 in the design) on a scratch copy of the tree,
and `python3 -m catrak.rstfan --corner ss --wirescale 2` was run once; nothing of it is in the
product.
- The request reached the taps 440 to 470 ps after rqa (about 40 to 80 ps in the design).
- Bits 7 and 8 released at 1.384 ns; the far bits had not released by the end of the 1.4 ns run.
- The bench exited 2 (`rstfan: the reset never falls`).

So a request that misses its edge is caught, as a failure to measure rather than as a figure.

## Start-state bench with the request in place

`python3 -m catrak.framing --corner ss --tree` (and ff) puts rx_rstfan in front of the bench's bit:
- rx_rstfan's dqs_i pin is the cki source behind its 50 ohm.
- The bit's rx_rstsync takes the far tap rq0, and the other fifteen taps carry a 1-fin inverter
  each (an rx_rstsync's arst pin).
- The cost is 52 devices on about 340 and 0.7 ns more per deck.

Results, run once at each corner:

| | ss | ff |
|---|---|---|
| errors | 0 in 32 bits (2 words) in each of the four start states | the same |
| bit latency | 26 in every state | 26 in every state |
| the four states before the reset | four clko phases (579.8 / 413.0 / 246.3 / 79.6 ps) | four phases (582.2 / 415.5 / 248.8 / 82.0 ps) |
| release | 2.318 ns | 2.295 ns |
| even divider's recovery / odd's removal | 69.7 / 17.5 ps | 75.5 / 9.3 ps |
| clko after clke | 79.7-79.9 ps | 82.3 ps |
| CPU s of the four decks | 443 | 472 |

The margins at the bit are those of the bench without the request (69.6 / 17.6 ps at ss, 75.5 /
9.3 ps at ff in rx_rstsync's header). The request only moves the release two ckib edges later. This
bench does not measure the request's own timing at the pin; the sixteen-bit bench does. The pytest of
the start-state bench (tests/test_framing_spice.py) still runs it without the request, and it passed
at ss after this change (one run).

## Not done

- No metastability figure of xgen's first flip-flop (ngspice's devices are silent).
- No mismatch run, and no layout: the spines are the estimate above.
- The strobe's spine and its driver are bench stand-ins, not designed.
- The bench costs 335 to 410 CPU s a corner (about 6,000 devices for 1.4 ns). About half of the
  devices are the 32 rx_dmx4's data latches (90 of each demux's 148), which run on their clocks with
  d tied low. A view of rx_dmx4 with its clock inverter, dividers and clock buffers only, with the
  latches' clock loads kept, would cut the deck to about half. It would have to be checked against
  this deck first. That was not done.

Since then (cells/rx_dqs_spine.sp): the strobe's distribution is a block, the rstfan bench drives
its spine with it instead of the stand-in, and the lane carries it with the fifteen other taps
loaded by their deskew cells' input in place of c15bits; the sixteen ckib arrive within 0.71 /
0.94 / 0.53 ps at tt / ss / ff and 1.55 ps at ss with doubled wires in the rstfan bench
(notes/rx-rstfan-on-the-distribution.md for rx_rstfan's own tap).
