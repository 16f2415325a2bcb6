* Behavioural stand-in for rx_term (bench only): 50 ohm to ground.
.subckt rx_term pad VSS
R1 pad VSS 50
.ends rx_term
