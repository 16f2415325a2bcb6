# The flow's setup path at ss after global routing: the per-bit vote sum

Seen in a flow run of catrak_top on 102814c (`python3 -m catrak.flow --jobs 4`, the logic with the
re-centred read FIFO, the register block's CTRL rules and the threshold cases' headers), in the
flow's own report after global routing (5_global_route.rpt; slow corner, the SDC's 5 % derate,
global-routing parasitics): worst setup slack -18.13 ps, total -43.07 ps, at
u_logic.vsum_q[29] from u_logic.w_q[82]. The run was stopped in detailed routing (its iteration 2,
410 violations) to free the cores for the whole sign-off run, so no routed figure exists for it.

Cause: pd_vote8 formed a bit's vote sum as 2 np - nq after two 8-bit popcounts (np of the + votes,
nq of the qualified pairs). The platform's synthesis maps the popcounts and the 6-bit subtraction
to chains of FAx1 and HAxp5 cells (single drive strength, which repair_timing cannot resize), and
the path from the word register through both and the valid gate into vsum_q took 1,314 ps of the
1,333 ps period at ss (one HAxp5 stage alone 215 ps, driving 7.2 fF at a 291 ps slew). The path is
the one the routed run of f92aa3d met with +0.0437 ns for the whole design: the logic around it did
not change, and the placement moved it across zero.

Fix: the sum is a tree of the pairs' own signed votes (each -1, 0 or +1 in two bits, {q & ~plus,
q}), three adder levels of 2, 3 and 4 bits, with no subtraction after a popcount; nq stays a
popcount beside it (it feeds the lock check's count, not the sum). The function is the same: a
yosys SAT proof of the two forms' miter over all 2^24 inputs found no difference (and found one at
once when a vote's sign bit was planted wrong), and the logic bench's vote, votesum and track
benches pass. The logic fault's patch (tests/faults/logic_vote_sign.patch) makes the same slip on
the new form. The flow's figures of this form are those of the whole run that follows it
(README, "The whole run").

## Then the lock check's window count

In the whole `.ci/run` of cbe567e (the tree above in its flow bench), the flow's report after global
routing gave a worst setup slack of -37.53 ps at ss (total -73.56 ps), now at u_logic.u_lock.rem[17]
from u_logic.vv_q: lock_chk's window count rem - nq (18 bits) mapped as one ripple of half adders
(HAxp5 and an inverter a bit) through all 18 bits; the vote sum's path no longer led. That run was
stopped with the session before its routed figures.

Fix: rem - nq as a carry select. The low 8 bits take nq; the high 10 bits only take the borrow out
of them, so their decrement (rem[17:8] - 1, from the register alone) is formed beside the low
subtraction and the borrow selects it with one multiplexer. The same function: a yosys equivalence
proof of the old and the new lock_chk (equiv_make, equiv_simple -seq 2, equiv_induct: 133 of 133
proven; a borrow taken from the wrong bit left 10 unproven). The logic bench's lock, votesum,
logic, control and latency benches and the reset tests pass on it (`python3 -m catrak.logicbench
--only ...`), and the slips still apply and are caught (tests/test_slips.py). No flow run of this
form was made.
