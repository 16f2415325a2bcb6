# Lane: the kit's extracted buffer netlists stalled ngspice

**What.** The RTL streams and the bench drivers' data enter the lane through the kit's
`BUFx2_ASAP7_75t_R` (and the TX clock through `BUFx4_ASAP7_75t_R`). Taken from the kit's
extracted (`.sp`) cell netlists, fifteen copies made ngspice take about 25 Newton iterations a
time step, and a few nanoseconds of the lane did not finish.

**Cause.** The extracted netlists carry every parasitic node of the layout, with sub-attofarad
capacitors between them; with many copies the matrix holds hundreds of tiny time constants that
the integrator must resolve at every edge.

**Fix.** `catrak/kit.py` takes the cells from the kit's `.cdl` schematic netlists (ports
`A VDD VSS Y`), renames the device instances to start with N (the OSDI model's rule), and drops
the `w=` parameter that the BSIM-CMG model rejects. The lane now steps at its 1 ps step with a
few iterations a point.

**Later.** The TX clock's one BUFx4 now comes from the kit's .sp (signoff's rule for benches of
kind models; `catrak.kit.extract(..., sp_cells=...)` writes it as `BUFx4_ASAP7_75t_R_sp`), in the
lane and in the characterisation's TX decks. One extracted copy did not slow the lane: its two runs
at ss took 1086 and 1101 s wall (notes/lane-kit-buffer-lock-ss.md). The fifteen bench drivers' and
the RTL streams' BUFx2 stay on the .cdl.
