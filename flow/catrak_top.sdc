# catrak_top's constraints for the kit's stock OpenROAD flow (asap7: times in ps, loads in fF).
# Read by synthesis (ABC takes clk_period), by every stage of the flow and by the routed timing at ss
# and at ff (flow/sta_corner.tcl). It serves catrak_crossing alone too (the flow's small run):
# ports that a top lacks are skipped.
#
# Clocks, both of them ports (no generated clock: the FIFO is written on its 1.5 GHz clock with a
# write enable, so no clock comes from a divider's output):
#   clk      the logic's clock, 750 MHz (1333.33 ps)
#   rck      the strobe's word clock, 1.5 GHz (666.67 ps): an even rx_dmx4's clkout. The sixteen
#            bits' clkouts are one clock (the strobe divided from one reset edge,
#            rtl/catrak_crossing.sv), so one clock stands for all of them; their skew to rck is
#            held in the demux inputs' delay below.
# The crossing: rck is asynchronous to clk. Only the FIFO's gray pointers and memory cross, and
# each such path has its own bound: set_max_delay (data path only, clock latency ignored) on every
# path into a pointer synchroniser's first stage, 400 ps (a little more than half the faster
# clock's period, so that a pointer's bits arrive within one sampling edge of each other; the
# FIFO's depth counts on it, rtl/word_fifo.sv), and on the memory's paths into clk, one logic
# period (a word is read two read cycles or more after its write, so it has settled long before);
# set_min_delay 0 on the same paths, as their hold has no meaning between unrelated clocks. The
# synchronisers are named as their inputs (wq1_q, rq1_q) and not as the pointers, because
# synthesis merges the gray pointer's top bit with the binary one's. No set_clock_groups
# -asynchronous: OpenSTA drops every path between such groups, set_max_delay ones too (tried on
# this netlist: the pointers' paths became unconstrained), so a crossing path that is not listed
# here is timed as a synchronous one and shows.
# Inputs and outputs: 20 % of their clock's period outside the block each way. For the demux
# inputs that is 133 ps after rck rises: a demux's word changes 14 to 34 ps after its own clkout
# (cells/rx_dmx4.sp), which leaves about 100 ps for a bit's clkout skew to rck; rx_last2to1 takes
# them on rck's falling edge. rst is asynchronous (each domain's rst_sync takes it), so its paths
# are false; its input delay keeps it constrained.
set clk_period 1333.33
set rck_period 666.67
set io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
# the on-chip variation derate that the routed timing applies (flow/sta_corner.tcl, 5 % early and
# late), here too, so that the flow's own repair after the clock tree closes the design against it
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set rck_ports [get_ports -quiet rck]
set nb [llength $rck_ports]
if {$nb} {
    create_clock -name rck -period $rck_period $rck_ports
    # every bit's demux inputs on the one word clock
    set_input_delay [expr {$rck_period * $io_pct}] -clock rck [get_ports {rx_e* rx_o* rx_u*}]
}

# the register bus and the logic's outputs on clk
# (recentre: catrak_crossing's port when it runs alone; inside catrak_top it is catrak_logic's)
set bus_in [get_ports -quiet {bus_en bus_we bus_addr* bus_wdata* recentre}]
if {[llength $bus_in]} {
    set_input_delay [expr {$clk_period * $io_pct}] -clock clk $bus_in
}
set_input_delay 0 -clock clk [get_ports rst]
set_false_path -from [get_ports rst]
set_output_delay [expr {$clk_period * $io_pct}] -clock clk [all_outputs]

# the crossing's paths (cells by their register names; the flow's netlist is flat)
# (from the other domain's clock only: the synchronisers' own reset recovery stays a normal check)
set wsync1 [get_cells -hierarchical *wq1_q*]
set rsync1 [get_cells -hierarchical *rq1_q*]
set mem [get_cells -hierarchical *mem_q*]
if {$nb} {
    set_max_delay 400 -ignore_clock_latency -from [get_clocks rck] -to $wsync1
    set_min_delay 0 -ignore_clock_latency -from [get_clocks rck] -to $wsync1
}
# (the crossing's FIFO, ELASTIC in rtl/word_fifo.sv, has no read pointer synchroniser; its lap-bit
# tags, tagmem_q, are cells of the memory below, so their paths into clk (the check's register)
# have the memory's bound)
if {[llength $rsync1]} {
    set_max_delay 400 -ignore_clock_latency -from [get_clocks clk] -to $rsync1
    set_min_delay 0 -ignore_clock_latency -from [get_clocks clk] -to $rsync1
}
# (the memory has no reset, rtl/word_fifo.sv: no reset release to time there)
# the words into the memory: rx_last2to1's word changes on rck's falling edge and the FIFO writes
# it on the second rising edge after (we_q, rtl/catrak_crossing.sv): two periods from the falling
# edge's next rising edge, and hold against the rising edge before the word changed
set words [get_cells -quiet -hierarchical {*u_data.word* *u_up.word*}]
if {[llength $words] && [llength $mem]} {
    set_multicycle_path 2 -setup -from $words -to $mem
    set_multicycle_path 1 -hold -from $words -to $mem
}
set_max_delay $clk_period -ignore_clock_latency -from $mem -to [get_clocks clk]
set_min_delay 0 -ignore_clock_latency -from $mem -to [get_clocks clk]
