* Behavioural stand-in for ch_end (bench only): 120 fF pad and 40 fF bump.
.subckt ch_end die line
Cp die 0 120f
Rb die line 0.1
Cb line 0 40f
.ends ch_end
