# The crossing's FIFO memory without reset, and the reset test of catrak_top

**What.** word_fifo's memory (four words of 384 bits) had an asynchronous reset only so that no
register started unknown: 1,536 of the kit's DFFASRHQN (its one flop with a reset), each with its
set pin tied off (1,536 of the 2,233 tie cells of the crossing in the flow), on sixteen reset nets
with their own multicycle release in the SDC. An entry is read only after it was written, so that
start value was never used.

**Change.** The memory is plain flops with an enable (no tie cell, no reset net). What leaves the
FIFO is gated instead: rdata is the AND-OR of the four entries with a one-hot read select that is
the read pointer's entry while rempty = 0 and none while rempty = 1, so rdata is 0 while the FIFO
holds no word (four select lines, not 384 AND gates). rx_valid (= not empty) says when rx_word and
rx_up hold a word, and catrak_logic qualifies every use of a word with its registered copy v_q, so
its input registers w_q and up_q need no reset either (v_q keeps its reset). The write side's reset
reaches its pointer only: one rst_sync copy instead of seventeen. The memory is still written on
rck's rising edges from each bit's rx_last2to1 word register (the block that the lane's
co-simulation, the rx2 and framing benches run), so the product's last 2:1 is the one the lane
checks.

**Not taken.** A write on rck's falling edges straight from the 2:1's halves (the memory entry as
the 2:1's word register; 400 registers with a reset fewer) was built and routed alone (crossing:
route_violations 0, setup +0.0934 / +0.2239 ns, hold +0.0553 / +0.0232 ns at ss / ff), but it puts a
copy of rx_last2to1's pairing inside catrak_crossing in place of the block itself, so the lane's
transistor run would no longer check the product's 2:1.

**Reset test.** tests/cocotb/tb_reset.py held rck at 0, so for catrak_top the write side never left
reset and nothing of the crossing ran; with the memory's reset gone its walk inside then found the 64
unwritten memory entries (16 groups x 4) at X, while every output was known. The test now runs every
clock input (rck at 666 ps beside clk): the 40 cycles write every entry, and the walk finds nothing
unknown.

**Checked.** cocotb fifo, xfifo (it now also fails when rdata is not 0 on an empty cycle: on a copy
with the select's rempty term taken out it failed, and fifo.full_and_empty too), cross, the reset
tests, pytest, and the trained codes at tt, ss, ff and the doubled-wire ss fit (identical to the
stored ones). Sizes (yosys synth, hierarchy kept): word_fifo 4,350 generic cells either way (the
four-way read select of 384 bits is about 2,780 of them), its reset registers 1,562 before, 26 after.
