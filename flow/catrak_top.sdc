# catrak_top's constraints for the kit's stock OpenROAD flow (asap7: times in ps, loads in fF).
# Read by synthesis (ABC takes clk_period), by every stage of the flow and by the routed timing at ss
# and at ff (flow/sta_corner.tcl). It serves catrak_crossing alone too (the flow's small run):
# ports that a top lacks are skipped.
#
# Clocks, all of them ports (no generated clock: each FIFO is written on its 1.5 GHz clock with a
# write enable, so no clock comes from a divider's output):
#   clk      the logic's clock, 750 MHz (1333.33 ps)
#   rck[b]   bit b's word clock, 1.5 GHz (666.67 ps): the even rx_dmx4's clkout; b = 0..15
# The crossing: each rck[b] is asynchronous to clk. Only the FIFOs' gray pointers and memories
# cross, and each such path has its own bound: set_max_delay (data path only, clock latency
# ignored) on every path into a pointer synchroniser's first stage, 400 ps (a little more than half
# the faster clock's period, so that a pointer's bits arrive within one sampling edge of each
# other), and on the memory's paths into clk, one logic period (a word is read three read cycles
# or more after its write, so it has settled long before); set_min_delay 0 on the same paths, as
# their hold has no meaning between unrelated clocks. The synchronisers are named as their inputs
# (wq1_q, rq1_q) and not as the pointers, because synthesis merges the gray pointer's top bit with
# the binary one's. No set_clock_groups -asynchronous: OpenSTA drops every path between such
# groups, set_max_delay ones too (tried on this netlist: the pointers' paths became unconstrained),
# so a crossing path that is not listed here is timed as a synchronous one and shows.
# Inputs and outputs: 20 % of their clock's period outside the block each way. rst is asynchronous
# (each domain's rst_sync takes it), so its paths are false; its input delay keeps it constrained.
set clk_period 1333.33
set rck_period 666.67
set io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set rck_ports [get_ports -quiet rck*]
set nb [llength $rck_ports]
for {set b 0} {$b < $nb} {incr b} {
    create_clock -name rck$b -period $rck_period [get_ports "rck\[$b\]"]
}

# bit b's demux inputs on its own clock
for {set b 0} {$b < $nb} {incr b} {
    set pins {}
    foreach bus {rx_e rx_o rx_u} {
        for {set m 0} {$m < 4} {incr m} {
            lappend pins [get_ports "${bus}\[[expr {4 * $b + $m}]\]"]
        }
    }
    set_input_delay [expr {$rck_period * $io_pct}] -clock rck$b $pins
}

# the register bus and the logic's outputs on clk
set bus_in [get_ports -quiet {bus_en bus_we bus_addr* bus_wdata*}]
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
    set_max_delay 400 -ignore_clock_latency -from [get_clocks rck*] -to $wsync1
    set_min_delay 0 -ignore_clock_latency -from [get_clocks rck*] -to $wsync1
}
set_max_delay 400 -ignore_clock_latency -from [get_clocks clk] -to $rsync1
set_min_delay 0 -ignore_clock_latency -from [get_clocks clk] -to $rsync1
set_max_delay $clk_period -ignore_clock_latency -from $mem -to [get_clocks clk]
set_min_delay 0 -ignore_clock_latency -from $mem -to [get_clocks clk]
