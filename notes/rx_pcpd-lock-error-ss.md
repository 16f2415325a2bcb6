# rx_pcpd: the lock point at ss (attempts 1 to 4)

The row: lock_error, the detector's lock point with the logic's trained codes against the lane's
eye centre, at most 7 ps (transistors). Each attempt below is one `signoff sim signoff/catrak.toml
lane --corner ss` of the tree as it then stood (characterisation, training on the model, the two
split lane runs), except attempt 1, which is the first whole CI run, and attempt 4, a `python3 -m
catrak.lane --corner ss` of the same pipeline. Attempts 1 to 3 read the lock point from the
capacitor differences v(cm) - v(cp); the lane now reads it where the detector's votes balance
(attempt 3's waveforms read that way give 7.14 ps).

| attempt | what changed | trained dline / cal | sampling point - eye centre | edges - null (pd_delta) | lock_error |
|---|---|---|---|---|---|
| 1 | (first whole run, commit 399dae7) | 47 / 10 | +3.81 ps | +3.95 ps | 7.76 ps (missed) |
| 2 | rx_pcpd: self-timed reset and sampler reset, cal bit buffers by weight; its characterisation leaves the first cycle at each new cal code out; tx_dqs, rx_dmx4 with fewer devices | 47 / 8 | +3.54 ps | +4.84 ps | 8.38 ps (missed) |
| 3 | the model's detector and strobe: per-polarity nulls, the odd sampler's own clock, the strobe deck through the TX clock and tx_dqs, the serialiser's alternating bit lengths (notes/model-detector-edges.md) | 46 / 7 | +1.01 ps | +4.89 ps | 5.90 ps from v(cm) - v(cp); 7.14 ps where the votes balance (missed) |
| 4 | rx_pcpd: d0 a latch that holds an edge one UI before the window's edge (notes/rx_pcpd-d0-previous-edge.md); the lock point read where the votes balance | 46 / 7 | +1.01 ps | votes balance at +3.92 ps | 4.93 ps (met; 5.72 ps from v(cm) - v(cp)) |

**Attempt 1.** At ss the trained cal code put the null about a step off: rx_pcpd's cal steps were
uneven there (-1.7 to 6.6 ps a code, one reversal) and its reset hung on the fixed dqs_q tap (a runt
at ss in the lane, notes/rx_dline-dqs_q-tap.md).

**Attempt 2.** The detector's reset and its sampler's reset now follow its own decision
(notes/rx_pcpd-self-timed-reset.md): the null no longer moves with dqs_q. The uneven cal steps were
mostly the characterisation's own doing (it changed the code pins at a cycle's start and read that
cycle); with a warm-up cycle at each code and the MSB's level buffers sized up, the steps are
monotonic at every corner. The lane still missed: a reading of its waveforms (edges at the
samplers' input against cki, v(cm) - v(cp) at each decision) put the lane's null, with cal 8, 4.4 ps
before the edges it sees, where the model had placed it on them. Three parts of that were the
model's: it used the rising edges' null for both polarities (at ss the falling edges' null is 6.1
ps earlier), it placed the odd sampler by cki's duty error though ckib is made apart from cki (2.4
ps early in the lane, not 5.7), and its bit grid was uniform while the serialiser's bits alternate
with clk6g's duty cycle (the edge inside the detector's window came 2.7 ps late in the lane).
The characterisation's strobe deck also drove the strobe's driver from a kit buffer with an ideal
50 % source, where the lane's strobe carries clk6g's duty (cki high 74.7 ps there, 77.7 ps in the
lane).

**Attempt 3.** With those in the model the training chose cal 7 (and delay code 46), and the lane
at ss put the lock point 5.90 ps from the eye centre. What is left: the lane's null is still about
1.6 ps earlier than the model's (rising edges about 3.8 ps earlier, falling 0.6 ps later), and the
lane's edge in the window comes 2.7 ps late against the model's 1.6 ps (the model takes the
distortion at the serialiser's output; the driver and the channel add about 1 ps). pd_sign_agree is
0.88: the lane's cki high time varies by 21 ps peak to peak at ss with the fifteen neighbours
switching, and some decisions' votes disagree with their capacitor difference.

**Attempt 4.** The loop acts on the votes, and the votes of windows whose previous bit also
changed did not follow the capacitor differences: rx_pcpd's d0 flip-flop missed an edge one UI
before a late window edge, and there the cal code's and the sampler's offsets went the other way
(notes/rx_pcpd-d0-previous-edge.md). With d0 a latch that closes at about the even sampler's
instant, every vote agrees with its difference (pd_sign_agree 1.00), the votes of each polarity
split at -0.40 (rising) and -3.15 ps (falling) against the samplers' midpoint, the edges' median
lies at +2.47 ps, and the loop would move the strobe 3.92 ps later: the lock point is 4.93 ps from
the eye centre.

**Later.** With the TX clock's BUFx4 from the kit's .sp (clk6g's high time 3.2 ps longer at ss) the
retrained lane kept cal 7 and missed at 7.09 ps; with CAL_RATIO taken from the cal DAC's slope at
the scan's code, training chose cal 6 and the lane locked 3.88 ps from the eye centre
(notes/lane-kit-buffer-lock-ss.md).
