* Behavioural stand-in for rx_amp (bench only): outp - outn = 0.3 V * tanh((in - vref) / 0.1 V),
* common mode 0.2 V, one pole of 10 ps per output.
.subckt rx_amp in vref outp outn VDD VSS
Bp op VSS V = 0.2 + 0.15*tanh((V(in,VSS) - V(vref,VSS))/0.1)
Bn on VSS V = 0.2 - 0.15*tanh((V(in,VSS) - V(vref,VSS))/0.1)
Rp op outp 1k
Cp outp VSS 10f
Rn on outn 1k
Cn outn VSS 10f
Ri in VSS 1G
Rr vref VSS 1G
.ends rx_amp
