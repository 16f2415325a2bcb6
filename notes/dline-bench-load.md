# The delay line's bench load after the distribution

**Failure.** The dline bench (catrak/dline.py, and the characterisation's dline part, which feeds
the model's delay table) loaded dqs_i and dqs_q with 30 fF x cscale each, the lane's old "fifteen
more bits" load, after the lane's strobe receiver had moved to the distribution (rx_dqs_spine,
whose input is 3.6 / 3.1 / 4.3 fF at tt / ss / ff). The characterisation's consistency figure
dline_c0_strobe_minus_sweep_ps (the strobe deck's dqs_i delay at code 0 less the sweep's) went
from +0.18 to -8.31 ps at tt.

**Cause.** The bench's load was a typed-in copy of the lane's load, not the lane's load.

**Fix.** Every copy of the line in the dline bench's decks drives rx_dqs_spine with its sixteen tap
pairs at one rx_dskw's input (0.42 fF x cscale, bench/rx_dqs_path.sp's ctap), as the lane does,
besides the dqs_dist whose delays the bench reports (a measurement load the lane's dqs_i does not
carry). bench/tb_rx_dline.sp, the by-hand deck behind the cells' older header tables, keeps the
30 fF of those runs.
