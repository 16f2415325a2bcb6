# The crossing's FIFO under a drift of the strobe's phase

**Defect.** word_fifo as catrak_crossing had it (four words, the writer never waiting, rempty a
compare of two registers, the reader reading whenever not empty) was checked only at fixed phases,
and its benches took the read data on the falling edge of the read clock, half a cycle before the
rising edge on which catrak_logic's w_q takes it. With a drift of the write clock's phase after the
start, directed tests found: a forward drift (write edges earlier) of 1.6 ns from a start latency of
3.0 read cycles gave wrong words from word 263 on, 4 words never delivered, and wrong words to the
end with rx_valid high; a backward drift of 2.4 ns gave one empty cycle, after which the read
point stayed a cycle later for good (the reader reads every cycle, so added latency never drains).
wfull was high on 371 of 375 writes of a clean run (a compare of pointers at equal rates, not an
overflow flag) and went to an unconnected wire. No drift range was stated or checked, tb_fifo's
writer loop was unbounded and the logic bench had no time-out for these benches.

**Cause.** A flow-controlled reader reads each word as soon as its pointer has crossed, so its read
point is wherever the start phase put it (2 T to 3 T + 400 ps after the write, T = 1333 ps), not in
the middle of the four-word window, and it moves one way only: an empty cycle adds a T that a reader
of every cycle never gives back. Nothing detected a word written over before its read.

**Fix** (rtl/word_fifo.sv with ELASTIC = 1, rtl/catrak_crossing.sv): a phase-compensation FIFO as a
DDR or HBM PHY's read FIFO. The writer writes every word; the reader reads every cycle from a read
pointer that counts on its own and is set only at a re-centre, from the synchronised gray write
pointer: once by itself after reset when that pointer reaches its second lap (every entry written
once), and on the new clk input `recentre` (a one-cycle pulse from catrak_logic's rx_recentre, for
the end of training, before VERIFY). The re-centre takes the pulse, loads the pointer on the next
edge, has rx_valid 0 for one cycle, and the reader takes words again from the third edge after the
pulse's. Each entry stores the write pointer's lap bit beside its word; a read whose tag is not the
read pointer's lap bit (the entry written over, or not yet written) sets a register, the new
output `rx_err`: a one-cycle clk pulse the cycle after each lost word is read (into catrak_logic's
rx_err, a sticky error bit). A re-centre raises none. wfull is 0 in this mode. Depth stays 4;
yosys (synth, generic cells, one thread): word_fifo 4,358 cells and 1,566 flops, from 4,350
and 1,562; catrak_crossing 5,260 from 5,252. The read select is now a register (rsel_q) instead of
a compare of the pointers. flow/catrak_top.sdc: no new crossing path (the tags are cells of the
memory, `tagmem_q`, with its bound; the pointer synchroniser is unchanged); the crossing run alone
gets an input delay on `recentre`. The flow was not run on this design.

**The drift stated** (catrak_crossing's header, at ss; tt and ff there too): the delay line's whole
range 317.2 ps (the datasheet, Per-block characterisation, rx_dline) + the strobe path with the
supply, 1.059 ps/mV x 70 mV = 74.1 ps (Characterisation: the lane's timing from segment decks, Fits
of record) + with temperature 0..100 C, 59.7 ps (an estimate: 0.365 ps/C from a partial run at tt,
scaled to ss by the supply coefficients) + the bits' clkout skew allowed, 100 ps = 551 ps; stated
800 ps each way. Carried from any start phase with the SDC's bounds taken whole (400 ps into the
synchroniser, one period from the memory into clk): 933 ps forward, 1333 ps backward.

**Checked** (Icarus, zero-delay, words taken on the rising read edge; `python3 -m catrak.logicbench
--jobs 1 --only fifo,xfifo,cross`: 10 of 10 cases pass):

| case | figure |
|---|---|
| xfifo equal_rates_every_phase | 24 phases: every word in order, no gap, no rerr, read 2.001 to 2.959 T after its write |
| xfifo drift_within_stated_range | 8 phases, +800 ps and -800 ps: 0 words lost, no rerr, ages 1.40 to 3.48 T (inside T to 4 T - 400 ps, what the SDC's bounds leave) |
| xfifo drift_to_loss_each_phase | 8 phases: first word lost at +1504 to +2668 ps forward, -2672 to -3836 ps backward; rerr exactly on the cycle after each wrong read |
| xfifo recentre_on_request | 4 phases: re-centre at +1280 ps brings the words back to 2.21 to 2.96 T old; a further +1280 ps loses none (without the re-centre 3 of the 4 phases would be beyond 4 T); words again 3 edges after each pulse |
| xfifo slower_reader_flags_loss | a 10 % slower reader: words lost, rerr after the first wrong read and after no right one |
| cross words_in_order_every_phase | 8 clk phases: sixteen bits' words in order, no gap, rx_err 0 |
| cross drift_and_recentre | 2 phases: -800 and +800 ps no loss; first loss at +2672 and +2004 ps with rx_err after each wrong read; recentre: words right again, rx_err 0 after |

The same new cases on the design before the fix (HEAD's word_fifo and catrak_crossing in a scratch
copy, with the new ports tied off: recentre unused, rerr 0) fail: xfifo all five (at the rising edge
the old read point is 3.25 to 3.96 T old, or 0.0 to 0.2 T where the entry was already written over;
within +-800 ps 164 to 328 words lost at six of eight phases; forward losses from +176 ps; no rerr),
cross drift_and_recentre (no rx_err; at one of its two phases a word lost at +672 ps, within the
stated drift). A word bit whose path is
slower than the tag's could fail a little before the tag does; a read point two laps off would match
the lap bit again (a drift reaches one lap off first; a lasting rate error shows this in
slower_reader_flags_loss). Not checked: any timing of the routed netlist, metastability.
The reset test of catrak_top (no X on its outputs, nor on rx_valid, rx_recentre, rx_err; the crossing
started by itself within 40 cycles) passed with a local stand-in of catrak_logic that has the two new
ports; with this tree's catrak_logic, which lacks them, catrak_top does not elaborate.

This supersedes the depth argument in "The words' crossing: one word clock and one four-word FIFO
for the sixteen bits", section "How few entries?".
