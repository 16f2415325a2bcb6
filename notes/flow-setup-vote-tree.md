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
