# Lane: the RTL in d_cosim (TX generator and RX last 2:1)

**One Icarus simulation a process.** The first deck had three d_cosim instances (the TX generator
and two RX last 2:1, EVEN_DELAY 0 and 1). ngspice printed "This VVP simulation has already run and
can not be reused" and died (exit -11). *Cause:* the Icarus bridge (ivlng) runs one VVP simulation
in an ngspice process. *Fix:* catrak/lane.py writes one top module into the run folder
(`lane_rtl_cosim`: rtl/tx_prbs8.sv's generator and rtl/rx_last2to1.sv twice) and compiles it with
the project's sources; one d_cosim instance, one input vector and one output vector.

**The vvp path lost its case.** sim_args held the absolute path of the compiled vvp; ngspice lowered
the case of the netlist line, so `build/G/...` became `build/g/...` and Icarus could not open it.
*Fix:* the path is relative to the run folder (ngspice runs there).

**trtol.** With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for the whole
circuit ("Reducing trtol to 1 for xspice 'A' devices"), a different time-step control from the
1 ps reference runs. *Fix:* the lane's control block sets `xtrtol=7` (the log then says "Override
trtol to 7"), so the analogue step control is the reference's.

**Vector order.** d_cosim maps a Verilog vector's bits to the bracketed node list MSB first
(checked with a scratch generator deck: with [clk rst] the generator's clock and reset were swapped,
and d[7:0] came out reversed); the lane lists `in[11:0]` and `out[41:0]` from the top bit down.

**One RX instance.** With the demuxes' dividers reset (notes/rx-framing-reset.md) rx_last2to1 is one
design with no EVEN_DELAY; the lane's top holds the generator and one rx_last2to1, whose rst is the
transistor synchroniser's rstl, and the PRBS rows count its words.
