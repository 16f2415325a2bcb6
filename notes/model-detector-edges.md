# Model: the detector saw other edges, and another window, than the lane's

**What.** At ss the model trained the detector's cal code so that its null sat on the trained
sampling point, and the transistor lane with that code put the null 4.8 ps before the edges it saw
(lock_error 8.38 ps, attempt 2 in notes/rx_pcpd-lock-error-ss.md). The lane's waveforms (run at
ss, cal 8, delay code 47) against the model of the same fit:

| | lane | model then |
|---|---|---|
| cki high time | 77.7 ps | 74.7 ps (duty error -8.6 ps from the strobe deck) |
| ckib rising - cki rising | 81.0 ps | 74.7 ps (taken as cki's falling edge) |
| edge in the window (even to odd bit) against the uniform bit grid | +2.7 ps | 0 |
| null, rising / falling edges (against cki + UI/2) | 9.8 / 8.1 ps | 12.1 for both |

**Cause.** Four simplifications of the model and one of the characterisation:
1. The model used the detector's rising-edge null for every edge; at ss the falling edges' null is
   6.1 ps earlier (catrak.pcpd measures both).
2. It placed the odd sampler one UI plus cki's duty error after the even one; dqs_dist makes ckib
   apart from cki, and the fit's two eye-centre figures give where it really is.
3. Its bit grid was uniform; the serialiser sends its bits in clk6g's high and low halves, so at ss
   a bit launched on the rising edge lasts 3.1 ps more than a UI at dout, and the edge that ends it
   comes half of that late. The detector only sees the edge from the even bit to the odd bit, so it
   sees one kind only.
4. The characterisation's strobe deck launched the strobe from a kit buffer fed a 50 % source; in
   the lane the strobe transmitter carries clk6g's own duty cycle.

**Fix.**
- model/slice.py: each PRBS7 transition is held against the null of its polarity
  (fit.pcpd.null_fall_ps for falling edges); the odd sampler sits at
  timing.eye_minus_cki_ps - timing.eye_minus_ckib_ps (wrapped into a UI) from the even one; the edge
  in the detector's window moves by +-dcd_ps = +-(clk_high + clk-to-dout fall - clk-to-dout rise -
  UI) / 2 with the kind of bit the even sampler takes at the code (timing.eye_minus_cki_t6_ps, the
  eye centre over the 6 GHz period). Each has a test with a known answer in both directions.
- bench/char_strobe.sp: the strobe is launched as in the lane, a 6 GHz source behind 50 ohm into a
  kit BUFx4 and tx_dqs; the deck's reference is tx_dqs's output once settled.
- catrak/characterise.py writes timing.eye_minus_cki_t6_ps.
With these the model's duty error at ss is -5.7 ps and its odd sampler 2.4 ps early, as in the
lane; the training chose cal 7 and the lane's lock error at ss came to 5.90 ps (attempt 3).
