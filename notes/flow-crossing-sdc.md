# The words' crossing: FIFO timing at 1.5 GHz and its SDC in OpenSTA

Found while bringing catrak_crossing (the sixteen bits' rx_last2to1 and word_fifo) through the
kit's stock asap7 flow alone, before catrak_top.

1. **Asynchronous clock groups hide the max delays.** With `set_clock_groups -asynchronous`
   between clk and each rck[b], OpenSTA (OpenROAD 26Q2) reported the gray pointers' paths into the
   synchronisers as unconstrained although each had a `set_max_delay`; with `-allow_paths` it
   timed them as synchronous paths between the two periods instead (slack -191 ps after global
   routing). Fix: no clock groups; `set_max_delay -ignore_clock_latency` (400 ps) from the other
   domain's clock into every first synchroniser stage and from the FIFO memories into clk (one
   logic period), `set_min_delay 0` on the same paths. A crossing path that is not listed is then
   timed as a synchronous one and shows, instead of hiding.
2. **Synthesis merges the top bits of the binary and gray pointers** (they are equal), so the
   pointer's top bit leaves from `rbin_q[3]`, not `rgray_q[3]`, and an SDC keyed on the gray
   registers missed it. Fix: the constraints name the synchronisers (`wq1_q`, `rq1_q`), the
   paths' ends.
3. **wfull at 1.5 GHz.** A registered full computed from the next write pointer (increment, gray
   code, compare) took 649 ps against 630 ps required at ss before placement (-19 ps), and the
   memory's write enables (a decoder behind the pointer) 613 ps. Fix: full compared from registers
   (the gray pointer and the synchronised read pointer) and a one-hot register for the entry to
   write; the worst write-domain path before placement became 530 ps (+102 ps).

Depth (superseded by notes/flow-crossing-one-fifo.md: one FIFO of four words whose writer does not
wait): with equal word rates, a word is visible to the reader three to four read cycles after
its write and the writer sees a read about one read cycle late, so about five entries are in use
as the writer counts them; four entries would fill and drop words, so the FIFO holds eight. That
is 16 x 8 x 24 = 3,072 memory flops, about half of catrak_crossing's 3,100 um^2 after synthesis.
