# Logic: the calibration by search was 31 % of the logic

What failed: the stock flow's whole run on catrak_top met its rows but took 4,163 s on two
threads, most of it in pin access and detailed routing, which follow the instance count.
catrak_cal was the largest block: 8,299 of the 27,181 generic cells of `synth -top catrak_top`
(hierarchy kept) and 1,152 flops, for sixteen 4-bit codes.

Cause: every bit carried the whole datapath of the search's end rules, used once a calibration:
|A| and 3 |A| registered (26 flops a bit), |B|, the compares |B| < |A| and |B| < 3 |A| and the
signs; its count was an up count with an 11-bit compare against NVOTES in every bit; and the
found codes were stored twice (the search's code and cal_out).

Fix (rtl/catrak_cal.sv):
- each bit's count is loaded with NVOTES - 1 at each trial's start and counts down; the bit is
  full when it is negative (its sign bit, no compare). NVOTES is therefore taken at each trial's
  start: a CAL_VOTES write during the CAL step counts from the next trial on (before, the compare
  took it at once);
- the end rules run once, after phase 5's count, on one datapath stepping over the sixteen bits:
  a 16-to-1 read of A, B and the code, two register stages (|A|, |B| and A's sign; |B| < |A| and
  3 |A|), then |B| < 3 |A|, the choice and the fail rule, written back to that bit's code; the fail
  flags gather in a shift register and reach cal_fail with done, all sixteen at once, as before.
  This takes 18 cycles where the parallel rules took 2: done rises 16 cycles later;
- cal_out is the search's code (the CAL register takes it on cal_load, when done); the code is no
  longer cleared when en falls, so it holds the found codes until the next start.
The search's rules and results are unchanged: per bit the same trials, counts, choice and fail
rule on the same sums.

Size (yosys `synth -top catrak_top`, hierarchy kept): catrak_cal 8,299 -> 4,366 generic cells
(catrak_top 27,181 -> 23,347; the other blocks' counts move by up to 90 cells between runs with
their sources unchanged, catrak_regs 2,767 -> 2,854, as abc's input order changes); flops
1,152 -> 750 (40 a bit: the count 11, the sum 12, A 12, the code 4, the flag 1; the shared stages
and control about 110). What remains is mostly the per-bit count and sum adders (about 60 and 55
cells a bit) and the 16-to-1 read (about 600 cells). The counts, sums and A have no reset of
their own (they load in the idle and settle states): 235 fewer mapped cells than with one.
Estimate (scripts/logic_estimate.sh, flattened catrak_logic against the kit's slow library):
22,198 -> 18,328 generic cells, 27,051 -> 23,062 mapped, 3,418 -> 3,016 flops, worst setup path
812 -> 831 ps, a PRBS checker's before and after (the same unchanged path read 761 to 831 ps over
this work's runs, abc's mapping varying with its input); the calibration alone (the same yosys,
abc and OpenSTA steps on catrak_cal as the top, a scratch copy of the script): 8,256 -> 4,364
generic, 9,380 -> 5,325 mapped, worst path 774 -> 595 ps (from a bit's vote sum before; from the
bit index through the 16-to-1 read and an absolute value now).

Checked: the logic bench (39 cases, failures 0, unknown outputs 0); catrak.train at the tt, ss,
ff and doubled-wire ss fits of f018eb6 gives every code, step result, eye and error identical to
that run's, with 16 cycles more at each fit (4,533 -> 4,549); a scratch simulation of the old and
new RTL side by side (400 calibrations each with POS_UP 1 and 0, random settle, NVOTES 0, 1 .. 39
and 1,000 .. 1,023, votes that follow the driven code and some random garbage, up to 15 decisions
a cycle, some calibrations restarted or with en low for two cycles on the way; not committed)
gave the same codes and flags in every round. tests/cocotb/tb_cal_hold.py checks that cal_fail
holds the previous flags until done and that cal_out and cal_fail hold after en falls (the old
RTL passes it too); tests/test_cal_rtl.py runs it, and runs it on a copy with a planted fault it
must catch (tests/faults/cal_fail_per_bit.patch).
