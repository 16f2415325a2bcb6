* tb_rx_amp: bench for rx_amp, the DQ (and strobe) front end, at its real load (plain ngspice).
*
* How to run: python3 -m catrak.blockbench tb_rx_amp --corner tt   (or make blocks BENCH=tb_rx_amp)
* Results are printed as lines starting with "RES". Runs well under a minute (one core).
*
* Source (every section): the pad node driven through 25 ohm*rscale with 160 fF*cscale on it (the
* 50 ohm line into the 50 ohm termination, and the pad), vref from the lane's reference divider
* (vref_ratio 0.165 of VDD, 1 kohm*rscale Thevenin) with 1 pF*cscale.
* Sections:
*   OP the output common mode and the amplifier's supply current (section A's own supply).
*   A  AC, the load the header first assumed: 2.0 fF*cscale ideal per output.
*   B  AC, the real load: the lane's loads on the DQ amplifier's outputs, as transistors: two rx_sa
*      (code 16) and the slicer dqs_buf (its clk loaded with 2 fF). The two samplers run on opposite
*      clock phases, so at any instant one evaluates and one resets: B holds one clk high (decided,
*      settled evaluation: its input pair fully on, the largest gate charge) and the other low.
*      Also the in pin's capacitance at 1 GHz (0 V meter Vmi in series with the pin).
* Kickback and the strobe's edge rate were read from the lane's waveforms and from a scratch deck
* (see cells/rx_sa.sp and cells/rx_amp.sp); this bench holds the small-signal figures only.
.include header.spice
.include ../cells/rx_amp.sp
.include ../cells/rx_sa.sp
.include ../cells/dqs_buf.sp
.param vref_ratio=0.165
Vb    vdd_b 0 {vdd}
Vrefs vref_s 0 {vdd*vref_ratio}
Rref  vref_s vref {1k*rscale}
Cref  vref 0 {1p*cscale}
Vt0   tlo 0 0
Vt1   thi 0 {vdd}
* ---- A: AC with 2.0 fF per output
Vpa  pa_s 0 DC {vdd*vref_ratio} AC 1
Rpa  pa_s pa {25*rscale}
Cpa  pa 0 {160f*cscale}
Vsa  vsa 0 {vdd}
Xa   pa vref ap an vsa 0 rx_amp
Cap  ap 0 {2.0f*cscale}
Can  an 0 {2.0f*cscale}
* ---- B: AC with the real load (one sampler evaluating, one in reset, the slicer)
Vpb  pb_s 0 DC {vdd*vref_ratio} AC 1
Rpb  pb_s pb {25*rscale}
Cpb  pb 0 {160f*cscale}
Vmi  pb pb_in 0
Xb   pb_in vref bp bn vdd_b 0 rx_amp
Xbe  bp bn vdd_b tlo tlo tlo tlo thi qbe qbbe vdd_b 0 rx_sa
Xbo  bp bn 0     tlo tlo tlo tlo thi qbo qbbo vdd_b 0 rx_sa
Xbs  bp bn bsl vdd_b 0 dqs_buf
Cbsl bsl 0 {2f*cscale}
Nbe_p lbe qbe vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nbe_n lbe qbe 0 0 nmos_lvt nfin=1 l=21n
Nbo_p lbo qbo vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nbo_n lbo qbo 0 0 nmos_lvt nfin=1 l=21n
.nodeset v(xbe.lp)=0 v(xbe.ln)={vdd} v(xbe.dp)={vdd} v(xbe.dn)={vdd} v(xbe.lpb)={vdd} v(xbe.lnb)=0
+ v(xbo.lp)=0 v(xbo.ln)=0 v(xbo.dp)=0 v(xbo.dn)=0 v(xbo.lpb)={vdd} v(xbo.lnb)={vdd}
+ v(qbe)={vdd} v(qbbe)=0 v(qbo)=0 v(qbbo)={vdd}
.control
set num_threads=1
op
let cma = (v(ap) + v(an))/2
let cmb = (v(bp) + v(bn))/2
let iamp = -i(vsa)*1e6
echo RES OP cm_A_V $&cma cm_B_V $&cmb supply_uA $&iamp xbe_lp $&v(xbe.lp) xbe_ln $&v(xbe.ln) sl $&v(bsl)
ac dec 20 100e6 200e9
let ga = vm(ap) - vm(an)
let gd_a = mag(v(ap) - v(an))
let gd_b = mag(v(bp) - v(bn))
meas ac gain_a find gd_a at=100e6
meas ac gain_b find gd_b at=100e6
let lim_a = gain_a/sqrt(2)
let lim_b = gain_b/sqrt(2)
meas ac f3_a when gd_a=$&lim_a fall=1
meas ac f3_b when gd_b=$&lim_b fall=1
echo RES A gain $&gain_a f3dB_Hz $&f3_a (2.0 fF per output)
echo RES B gain $&gain_b f3dB_Hz $&f3_b (two rx_sa, one evaluating, and dqs_buf)
let cin = imag(i(vmi))/(2*pi*frequency*real(v(pb_in)))
meas ac cin_b find cin at=1e9
let cinf = cin_b*1e15
echo RES B input_capacitance_fF $&cinf (in pin, 1 GHz)
rusage all
quit
.endc
.end
