# The words' crossing: one word clock and one four-word FIFO for the sixteen bits

Seen in the flow bench's first whole run (catrak_top on 8ea8f9c): the crossing's sixteen FIFOs
(eight words of 24 bits for each bit, each with its own pointer pair and synchronisers) were about
15,000 of the 40,707 cells after synthesis, and detailed routing had not finished after 70 minutes.

**Are the sixteen word clocks one clock?** Yes, from the design: every bit's two rx_dmx4 are
clocked by the one strobe (DQS_I and its inverse from the strobe's distribution, which drives the
sixteen bits' samplers), and rx_rstsync holds their dividers and releases them on one ckib falling
edge (cells/rx_rstsync.sp). Every bit's clkout is then the strobe divided by four counted from the
same edge: the same frequency and the same phase, apart from the strobe's distribution skew to each
bit and each divider's own delay. Each bit's rx_last2to1 leaves reset on the same rstl and toggles
its clk750 on its clkout's falling edges, so the sixteen clk750 are one too. So catrak_top has one
word clock port, rck, for the sixteen last 2:1 (rtl/catrak_crossing.sv), and one FIFO of
16 x 24 = 384 bits with one pointer pair (rtl/word_fifo.sv). A demux's word changes 14 to 34 ps after
its own clkout rises and rx_last2to1 takes it on rck's falling edge, 333 ps later; the SDC's input
delay (20 % of rck's period, 133 ps after rck rises) leaves about 100 ps for a bit's skew to rck.
rx_rstsync's header sizes its rst for one bit's two demuxes (the lane has one bit); its fan-out to
sixteen bits' dividers is not sized or simulated there.

**How few entries?** The demuxes give a word every 750 MHz word cycle and cannot wait, and the
logic reads at the same rate, so the FIFO's only task is to hold each word from its write to its
read. A word written at w is in the read side's first synchroniser at the first read edge after its
pointer arrives (within the SDC's 400 ps and one read period T), in the second one T later; the
empty flag, a compare of two registers, then falls, and the word is read on the next read edge: at
most 3 T + 400 ps after w, at least 2 T. Its entry is written again D T after w, so D = 4 holds every
word with T - 400 ps = 933 ps to spare, and D = 3 does not (at some phases the entry is overwritten
before its read). The writer does not wait on wfull (HOLD_FULL = 0): a writer that did would see
each read 1 to 1.5 T later again (two flops at 1.5 GHz) and at equal rates would need eight entries
not to drop a word, as the sixteen FIFOs had. A registered empty flag (one more read cycle) would
need five entries, so eight with gray pointers. The read pointer synchroniser in the write domain
is then unused and synthesis removes it.

**Checked** by the cocotb bench xfifo (tests/cocotb/tb_xfifo.py: equal rates at 24 read-clock
phases over a period, every word once and in order with no empty cycle, read 2.0 to 2.96 read
cycles after its write in Icarus; a 10 % slower reader reads wrong words, as it must with four
entries). The general FIFO's bench (tb_fifo, eight words with flow control) is kept.

**Result.** After synthesis (the design of 1397e9e, with the write timing of
notes/flow-crossing-timing.md): 32,765 cells and 5,651 flops (from 40,707 and 7,105), the crossing's
FIFO about 4,300 of yosys's generic cells (from about 10,500 for the sixteen). Its whole flow run
routed with 0 violations and met setup and hold at ss and ff with the 5 % derate, in 4,163 s on two
threads (signoff/pending, row flow).
