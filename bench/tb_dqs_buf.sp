* tb_dqs_buf: the strobe buffer's added jitter (plain ngspice; catrak/pcpd.py's buffer_jitter() writes
* the run folder and reads the result).
*
* How to run by hand: in a run folder outside the project write
*   .spiceinit  : set num_threads=1 / set ng_nomodcheck / set norefvalue / osdi <bsimcmg.osdi>
*   header.spice: the corner header (catrak.spice.header_text)
*   cells.spice : rx_amp and dqs_buf (the project's cells)
*   stim.sp     : the pad sources Vpa (amplitude-modulated strobe), Vpt (timing-modulated strobe) and
*                 Vpn (the plain strobe), each a PWL from catrak.pcpd.buffer_stimulus()
* then  ngspice -b <project>/bench/tb_dqs_buf.sp  (it writes buf.txt).
*
* Three copies of the strobe's receive path as the lane has it from the pad on: a pad source behind
* 50 ohm into the 50 ohm termination with 1.4 pF at the pad (35 ps, the channel's RC stand-in), rx_amp
* against vref (a divider from the bench supply with 1 pF), dqs_buf, its output loaded as rx_dline's
* input (1.5 fF and 0.5 fF wire). The strobe is 6 GHz 1010:
*   a: its swing at the pad steps between +m and -m of nominal every four cycles (both levels move
*      apart or together about vref, so the crossings at vref stay put): amplitude to phase.
*   t: its edges step between +dt and -dt every four cycles at nominal swing: phase to phase.
*   n: plain, for the baseline delay.

.include header.spice
.include cells.spice
.include stim.sp
Vamp  vamp  0 {vdd}
Vbuf  vbuf  0 {vdd}
Vrs   vrs   0 {vdd}
Rref1 vrs vref {2k*(1-0.165)/0.165*rscale}
Rref2 vref 0 {2k*rscale}
Cref  vref 0 {1p*cscale}
.ic v(vref)={0.165*vdd}

Rsa sa pada 50
Rta pada 0 {50*rscale}
Cpa pada 0 {1.4p*cscale}
Xaa pada vref opa ona vamp 0 rx_amp
Xba opa ona cka vbuf 0 dqs_buf
Cla cka 0 {2f*cscale}

Rst st padt 50
Rtt padt 0 {50*rscale}
Cpt padt 0 {1.4p*cscale}
Xat padt vref opt ont vamp 0 rx_amp
Xbt opt ont ckt vbuf 0 dqs_buf
Clt ckt 0 {2f*cscale}

Rsn sn padn 50
Rtn padn 0 {50*rscale}
Cpn padn 0 {1.4p*cscale}
Xan padn vref opn onn vamp 0 rx_amp
Xbn opn onn ckn vbuf 0 dqs_buf
Cln ckn 0 {2f*cscale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5p 5.6n 0 1p uic
linearize
wrdata buf.txt v(pada) v(padt) v(padn) v(vref) v(opa) v(ona) v(opt) v(ont) v(opn) v(onn) v(cka) v(ckt) v(ckn) i(vbuf)
rusage all
quit
.endc
.end
