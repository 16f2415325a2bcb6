# ch_line3mm: closed-form capacitance and inductance did not agree

**What.** For the stripline, the ground capacitance was first taken as twice a closed-form
line-over-plane formula (one per plane) and the inductance from a round-wire formula between
two planes. At h = 0.785 um this gave C_s = 356 fF/mm and L = 0.26 nH/mm, so L*C was 2.1 times
mu0*eps0*er. That is impossible for a TEM line in one homogeneous oxide, where L*C must equal
mu0*eps0*er.

**Cause.** The strip is as thick as its dielectric gaps (t/h of 1 to 2). Summing the single-plane
formula counts the sidewall fringe field twice, because both planes share it. The wire formula's
equivalent radius does not fit a square conductor that fills 40 % of the gap. The two estimates
erred in opposite directions.

**Fix.** The capacitance matrix now comes from a 2D finite-difference Laplace solution of five
lines between the planes (5 nm grid; the 10 nm result is within 0.6 %), and the inductance matrix
from [L] = mu0 eps0 [C_air]^-1. At h = 0.785 um that solution gives C_s = 233 fF/mm, not 356.
L and C are then consistent by construction, and the flight time (6.6 ps/mm) is that of the oxide.
The loss target then set h = 0.48 um.
