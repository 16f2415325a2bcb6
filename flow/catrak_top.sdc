# catrak_top's constraints for the kit's stock OpenROAD flow (asap7: times in ps, loads in fF).
# Read by synthesis (ABC takes clk_period), by every stage of the flow and by the routed timing at ss
# and at ff (flow/sta_corner.tcl). It serves catrak_crossing alone too (the flow's small run):
# ports that a top lacks are skipped.
#
# Clocks, all of them ports (no generated clock: each FIFO is written on its 1.5 GHz clock with a
# write enable, so no clock comes from a divider's output):
#   clk      the logic's clock, 750 MHz (1333.33 ps)
#   rck[b]   bit b's word clock, 1.5 GHz (666.67 ps): the even rx_dmx4's clkout; b = 0..15
# The crossing: each rck[b] is asynchronous to clk and to the other bits' clocks (set_clock_groups).
# Only gray pointers and the FIFO's memory cross, bounded by set_max_delay: a pointer within 400 ps
# (a little more than half the faster clock's period, so that its bits arrive within one sampling
# edge of each other), the memory within one logic period (a word is read three read cycles or more
# after its write, so its data settle well before).
# Inputs and outputs: 20 % of their clock's period outside the block each way. rst is asynchronous
# (each domain's rst_sync takes it), so its paths are false; its input delay keeps it constrained.
set clk_period 1333.33
set rck_period 666.67
set io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set groups [list -group [get_clocks clk]]
set rck_ports [get_ports -quiet rck*]
set nb [llength $rck_ports]
for {set b 0} {$b < $nb} {incr b} {
    create_clock -name rck$b -period $rck_period [get_ports "rck\[$b\]"]
    lappend groups -group [get_clocks rck$b]
}
set_clock_groups -asynchronous -allow_paths {*}$groups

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
set_max_delay 400 -from [get_cells -hierarchical *wgray_q*] -to [get_cells -hierarchical *wq1_q*]
set_max_delay 400 -from [get_cells -hierarchical *rgray_q*] -to [get_cells -hierarchical *rq1_q*]
set_max_delay $clk_period -from [get_cells -hierarchical *mem_q*]
