# The flow's setup miss at ss after the clock tree: the qualified counts' sum

Seen in the flow bench's first whole run (catrak_top on 8ea8f9c, the logic of 3e7e560), in the
flow's own report after the clock tree (4_cts_final.rpt; slow corner, placement parasitics, no
derate): 105 endpoints missed setup at 750 MHz, the worst by 0.203 ns at u_logic.nq_q[5].

Cause: catrak_logic sums the sixteen bits' 4-bit qualified counts (nqb_q) and their vote sums
(vsum_q) in one cycle. The platform's synthesis recipe extracts full adders (extract_fa) and maps
them to FAx1 cells (the asap7 platform's ADDER_MAP_FILE); FAx1 has a single drive strength, so the
sum became a chain of about sixteen FAx1 and inverter stages, some of whose stages took 100 to
210 ps at the slow corner: 1.50 ns from nqb_q's clock pin to nq_q's D against 1.31 ns required.
repair_timing could neither resize nor restructure it (RSZ-0062).

Fix, not yet tried: an empty ADDER_MAP_FILE in flow/config.mk, so that abc maps the sums for
delay at the SDC's period; if that is not enough, one more register stage inside the sum tree
(catrak_logic's vote path; the tracking loop's latency in its header would grow by one cycle).

**Status.** catrak_logic's vote sums became a balanced tree with a register every two adder levels
before the flow's next runs (56ec1b8); with that, the routed run of 1397e9e met setup at ss with the
5 % derate (+0.0561 ns for the whole design). The adder map was left as the platform has it.
