# Logic: each trained code in one register, and the trim searches on one controller

What failed: the stock OpenROAD flow met its six rows on the logic of rtl/ but took 4,163 s on two
threads, most of it in routing, whose pin access and first detailed-routing iterations follow the
instance count (notes/ci-cost.md, the flow row of docs/datasheet.md). Too slow for sign-off.

Cause, in the bus registers, the trim searches and catrak_logic's own flops: each trim code was
held three times (its search's code, the TRIM register, an output flop to the sampler: 480 flops
for 32 five-bit codes), each cal code twice on this side (the CAL register and an output flop,
besides the calibration's own result), and each of the 32 searches had its own phase, done flag and
7-bit count. catrak_regs wrote the codes at an address-dependent part select (`cal[4*a +: 4] <=`): yosys
made about 490 generic cells of logic of the 64 cal bits' write alone (measured by taking it
out; written per field with a constant index, about 160). The PRBS checkers counted their failed
checks with a 16-bit popcount a word, where their users ask only whether a word failed.

Fix: one flop a code bit, which the bus reads and overrides, which the search writes (its trials
and result) while its step runs, and which drives the front end directly: TRIM[s] lives in
trim_sar, CAL[i] and DLINE in catrak_regs. trim_sar is one block for the 32 samplers: the
controller (phase, done, the trial bit) once, each sampler only its count (a sticky top bit at
N/2, so 6 bits), its code and its fail. The code registers are written per field with a constant
index. prbs7_chk16 gives a flag (an OR of its sixteen checks). train_seq picks the time-out count
with one multiplexer on the entered step's index; lock_chk counts its window down (its sign ends
it) and tests |V| with one add on V's ones' complement.

What changed for the user (the register map, its reset values and the results at the four stored
fits did not):
- A trial code now reaches its port at the edge that sets it, one cycle earlier than through the
  output flop; the trim step counts each trial after SETTLE cycles (8), so the counted words are at
  the same codes (the trained codes at the four stored fits are identical, cycles too).
- A step's end no longer shows the codes from before it for one cycle (the output flop took the
  register a cycle before the register took the result).
- A time-out or an abort in the trim or cal step leaves that step's last trial codes in its
  registers and at the ports (before: the registers kept the codes from before the step and the
  ports went back to them). The case codes_are_the_registers (tests/cocotb/tb_ctrl.py) checks it;
  it fails on the design before this change (TRIM reads 16 while its port shows the trial).

Sizes (yosys `synth -top catrak_top`, hierarchy kept; generic cells): catrak_regs 2,767 -> 1,810,
trim_sar 32 x 105 = 3,360 -> 2,562 (one instance), catrak_logic's own 1,959 (827 flops) -> 1,417
(603), 16 prbs7_chk16 1,776 -> 1,040, train_seq 964 -> 912, lock_chk 633 -> 552, eye_scan 199 ->
135. The estimate (scripts/logic_estimate.sh, catrak_logic flattened, catrak_cal unchanged):
22,198 -> 18,853 generic cells, 27,051 -> 22,303 mapped, 3,418 -> 2,814 flops, worst setup slack
+513 -> +560 ps at ss with the 5 % derate (rtl/catrak_logic.sv's header). abc's mapping moves
these by about 1 % from one form of the same logic to another.
