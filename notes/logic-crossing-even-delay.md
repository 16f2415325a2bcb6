# Logic: catrak_top did not build after rx_last2to1 became one design

**What.** In the whole `.ci/run` of e084b23 the logic bench printed no figure: its reset test of
catrak_top stopped in Icarus's elaboration, `parameter EVEN_DELAY not found` in each of the
sixteen bits' two rx_last2to1 (32 errors), so logic_bench and logic_reset were not measured.

**Cause.** rx_last2to1 lost its EVEN_DELAY parameter when the demuxes' dividers got their reset
(the pairing is fixed by construction), while catrak_crossing, written beside that change,
still set it on both instances and catrak_top passed it down. Each side's own benches passed; the
logic bench of the two together had not been run before the whole run.

**Fix.** The parameter is gone from catrak_crossing and catrak_top, and their comments say when
the FIFO takes its first word (rx_last2to1's words now change on clk's falling edge, half a cycle
before the FIFO's writing edge). `signoff sim signoff/catrak.toml logic` then passed: 0 failing
of 36 cases, 0 unknown outputs.
