* tb_tx_ser8 -- bench of the 8:1 serialiser tx_ser8 (cells/tx_ser8.sp) at one corner.
*
* How to run: from a run folder that holds
*   header.spice  the corner header (python3 -c "from catrak import spice; print(spice.header_text('tt')[0])"
*                 from the project root, with 'ss' or 'ff' for the other corners)
*   kit.spice     the kit buffers BUFx2_ASAP7_75t_R and BUFx4_ASAP7_75t_R as catrak.kit.extract writes them
*   .spiceinit    one thread and the kit's OSDI model (catrak.spice.write_spiceinit)
* run `ngspice -b <project>/bench/tb_tx_ser8.sp`; the cells are included relative to this deck.
* It prints RESULT lines and one BIT line per checked bit, and writes tb_tx_ser8.txt in the run folder.
*
* Set-up, as in the lane (catrak/lane.py and bench/lane.sp):
*   clk6g: a PULSE 0 -> vdd (15 ps edges, first rising edge at 100 ps, 6 GHz) behind 50 ohm into a kit
*     BUFx4; the serialiser's dividers start from the .ic below (no reset).
*   d0..d7: RTL words from PWL sources (10 ps edges) through kit BUFx2 buffers; word j (j >= 1) is
*     launched at t15_0 + (j-1)*666.667 ps + t_rtl. t15_0 = 240 ps is the launch reference the lane
*     should use (tx_ser8's first clk1g5 rising edge is 210 ps at tt, 259 ps at ss, 182 ps at ff), so the
*     launch falls 100 ps + (t15_0 - that edge) after each clk1g5 rising edge. Word 0 (t < t15_0 + t_rtl)
*     is never captured; W1 = 00 gives a quiet stretch, so the first rising dout edge after it is W2's d0.
*   loads: clk1g5 4 fF (RTL clock pin and wire, as in the lane); dout drives a copy of tx_drv's input
*     inverter I1 (lvt 14/10 fins), itself loaded by 5 fF (about its next stage's gates).
* Checks: the launch of every word lies 40..200 ps after the clk1g5 rising edge before it (the lane's
*   rule); 64 bits (W2..W9) read at the middle of each UI counted from W2's d0 edge, d0 first.
* Figures: first clk1g5 rising edge, latency from W2's launch to its d0 edge at dout, clk6g-to-dout delay
*   (each dout edge against the clk6g crossing before it), single-UI widths, dout and clk1g5 20-80 %
*   edges, input charge of clk6g and d0 over one rising edge (divided by vdd), serialiser energy per bit
*   (mean current of Vser over the 64 checked UIs, times vdd, times the UI).
.include header.spice
.include kit.spice
.include ../cells/lc_dff.sp
.include ../cells/lc_latch.sp
.include ../cells/lc_mux2.sp
.include ../cells/tx_ser8.sp

.param t15_0 = 240.0p
.param t_rtl = 100p
.param t15 = 666.667p
.csparam vddc = {vdd}
.csparam t15_0c = {t15_0}
.csparam t_rtlc = {t_rtl}

* ---- supplies: the serialiser's own (measured), and one for the bench's kit buffers
Vser vdd_ser 0 {vdd}
Vstim vdd_stim 0 {vdd}

* ---- 6 GHz clock as in the lane: 50 ohm source, 15 ps edges, first rising edge at 100 ps, kit BUFx4
Vclk clk_src 0 PULSE(0 {vdd} 92.5p 15p 15p 68.333p 166.667p)
Rclk clk_src clk_in 50
Xclkb clk_in vdd_stim 0 clk6g_b BUFx4_ASAP7_75t_R
* 0 V meters between the kit buffers and the cell's pins (input charge, hence input capacitance)
Vm_clk clk6g_b clk6g 0
Vm_d0 d0_b d0 0

* ---- RTL words: word j (j >= 1) on d0..d7 from t15_0 + (j-1)*t15 + t_rtl, 10 ps PWL edges, kit BUFx2
*      words (hex, bit i = d<i>): W0=00 W1=00 W2=01 W3=80 W4=FE W5=7F W6=55 W7=AA W8=33 W9=96 W10=00
Vd0 dsrc0 0 PWL(0 {0*vdd} {t15_0+1*t15+t_rtl-5p} {0*vdd} {t15_0+1*t15+t_rtl+5p} {1*vdd} {t15_0+2*t15+t_rtl-5p} {1*vdd} {t15_0+2*t15+t_rtl+5p} {0*vdd} {t15_0+4*t15+t_rtl-5p} {0*vdd} {t15_0+4*t15+t_rtl+5p} {1*vdd} {t15_0+6*t15+t_rtl-5p} {1*vdd} {t15_0+6*t15+t_rtl+5p} {0*vdd} {t15_0+7*t15+t_rtl-5p} {0*vdd} {t15_0+7*t15+t_rtl+5p} {1*vdd} {t15_0+8*t15+t_rtl-5p} {1*vdd} {t15_0+8*t15+t_rtl+5p} {0*vdd})
Xdb0 dsrc0 vdd_stim 0 d0_b BUFx2_ASAP7_75t_R
Vd1 dsrc1 0 PWL(0 {0*vdd} {t15_0+3*t15+t_rtl-5p} {0*vdd} {t15_0+3*t15+t_rtl+5p} {1*vdd} {t15_0+5*t15+t_rtl-5p} {1*vdd} {t15_0+5*t15+t_rtl+5p} {0*vdd} {t15_0+6*t15+t_rtl-5p} {0*vdd} {t15_0+6*t15+t_rtl+5p} {1*vdd} {t15_0+9*t15+t_rtl-5p} {1*vdd} {t15_0+9*t15+t_rtl+5p} {0*vdd})
Xdb1 dsrc1 vdd_stim 0 d1 BUFx2_ASAP7_75t_R
Vd2 dsrc2 0 PWL(0 {0*vdd} {t15_0+3*t15+t_rtl-5p} {0*vdd} {t15_0+3*t15+t_rtl+5p} {1*vdd} {t15_0+6*t15+t_rtl-5p} {1*vdd} {t15_0+6*t15+t_rtl+5p} {0*vdd} {t15_0+8*t15+t_rtl-5p} {0*vdd} {t15_0+8*t15+t_rtl+5p} {1*vdd} {t15_0+9*t15+t_rtl-5p} {1*vdd} {t15_0+9*t15+t_rtl+5p} {0*vdd})
Xdb2 dsrc2 vdd_stim 0 d2 BUFx2_ASAP7_75t_R
Vd3 dsrc3 0 PWL(0 {0*vdd} {t15_0+3*t15+t_rtl-5p} {0*vdd} {t15_0+3*t15+t_rtl+5p} {1*vdd} {t15_0+5*t15+t_rtl-5p} {1*vdd} {t15_0+5*t15+t_rtl+5p} {0*vdd} {t15_0+6*t15+t_rtl-5p} {0*vdd} {t15_0+6*t15+t_rtl+5p} {1*vdd} {t15_0+7*t15+t_rtl-5p} {1*vdd} {t15_0+7*t15+t_rtl+5p} {0*vdd})
Xdb3 dsrc3 vdd_stim 0 d3 BUFx2_ASAP7_75t_R
Vd4 dsrc4 0 PWL(0 {0*vdd} {t15_0+3*t15+t_rtl-5p} {0*vdd} {t15_0+3*t15+t_rtl+5p} {1*vdd} {t15_0+6*t15+t_rtl-5p} {1*vdd} {t15_0+6*t15+t_rtl+5p} {0*vdd} {t15_0+7*t15+t_rtl-5p} {0*vdd} {t15_0+7*t15+t_rtl+5p} {1*vdd} {t15_0+9*t15+t_rtl-5p} {1*vdd} {t15_0+9*t15+t_rtl+5p} {0*vdd})
Xdb4 dsrc4 vdd_stim 0 d4 BUFx2_ASAP7_75t_R
Vd5 dsrc5 0 PWL(0 {0*vdd} {t15_0+3*t15+t_rtl-5p} {0*vdd} {t15_0+3*t15+t_rtl+5p} {1*vdd} {t15_0+5*t15+t_rtl-5p} {1*vdd} {t15_0+5*t15+t_rtl+5p} {0*vdd} {t15_0+6*t15+t_rtl-5p} {0*vdd} {t15_0+6*t15+t_rtl+5p} {1*vdd} {t15_0+8*t15+t_rtl-5p} {1*vdd} {t15_0+8*t15+t_rtl+5p} {0*vdd})
Xdb5 dsrc5 vdd_stim 0 d5 BUFx2_ASAP7_75t_R
Vd6 dsrc6 0 PWL(0 {0*vdd} {t15_0+3*t15+t_rtl-5p} {0*vdd} {t15_0+3*t15+t_rtl+5p} {1*vdd} {t15_0+6*t15+t_rtl-5p} {1*vdd} {t15_0+6*t15+t_rtl+5p} {0*vdd})
Xdb6 dsrc6 vdd_stim 0 d6 BUFx2_ASAP7_75t_R
Vd7 dsrc7 0 PWL(0 {0*vdd} {t15_0+2*t15+t_rtl-5p} {0*vdd} {t15_0+2*t15+t_rtl+5p} {1*vdd} {t15_0+4*t15+t_rtl-5p} {1*vdd} {t15_0+4*t15+t_rtl+5p} {0*vdd} {t15_0+6*t15+t_rtl-5p} {0*vdd} {t15_0+6*t15+t_rtl+5p} {1*vdd} {t15_0+7*t15+t_rtl-5p} {1*vdd} {t15_0+7*t15+t_rtl+5p} {0*vdd} {t15_0+8*t15+t_rtl-5p} {0*vdd} {t15_0+8*t15+t_rtl+5p} {1*vdd} {t15_0+9*t15+t_rtl-5p} {1*vdd} {t15_0+9*t15+t_rtl+5p} {0*vdd})
Xdb7 dsrc7 vdd_stim 0 d7 BUFx2_ASAP7_75t_R

* ---- the serialiser and its loads: clk1g5 4 fF (RTL), dout: tx_drv's input inverter I1
*      (lvt 14/10 fins, as in cells/tx_drv.sp) loaded by its next stage's gates (about 5 fF)
Xser d0 d1 d2 d3 d4 d5 d6 d7 clk6g dout clk1g5 vdd_ser 0 tx_ser8
Cl_c15 clk1g5 0 {4f*cscale}
NI1P n1 dout vdd_stim vdd_stim pmos_lvt nfin=14 l=21n
NI1N n1 dout 0 0 nmos_lvt nfin=10 l=21n
Cl_n1 n1 0 {5f*cscale}

* ---- start state of the dividers (no reset): each divider's q and its master node mq low
.ic v(xser.div2_q)=0 v(xser.xdiv2.mq)=0 v(xser.div4_q)=0 v(xser.xdiv4.mq)=0

.control
set num_threads=1
tran 0.5p 7.240n 0 1p
set wr_singlescale
set wr_vecnames
let vh = vddc/2
let ui = 83.3333e-12
* clk1g5: first rising edge, and each RTL launch against the clk1g5 rising edge before it
meas tran t15first when v(clk1g5)=$&vh rise=1
let lagmin = 1
let lagmax = -1
let j = 1
while j lt 11
  let tl = t15_0c + (j-1)*666.667e-12 + t_rtlc
  meas tran tcr when v(clk1g5)=$&vh rise=last to=$&tl
  let lag = tl - tcr
  if lag lt lagmin
    let lagmin = lag
  end
  if lag gt lagmax
    let lagmax = lag
  end
  let j = j + 1
end
echo RESULT t15_first_ps $&t15first
echo RESULT launch_lag_min $&lagmin max $&lagmax
* the first rising dout edge inside W1 (all zero) output time is W2's d0
let tfrom = t15_0c + t_rtlc + 1000e-12
meas tran t0 when v(dout)=$&vh rise=1 from=$&tfrom
let tl2 = t15_0c + 666.667e-12 + t_rtlc
let lat = t0 - tl2
echo RESULT t0 $&t0 latency_W2launch_to_d0 $&lat
compose expb values 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 1 1 0 0 1 1 0 0 0 1 1 0 1 0 0 1
let k = 0
let nerr = 0
let tprev = 0
let kprev = -10
let uimin = 1
let uimax = 0
let dqmin = 1
let dqmax = 0
while k lt 64
  let ts = t0 + (k+0.5)*ui
  meas tran bv find v(dout) at=$&ts
  let g = bv gt vh
  let e = expb[k]
  let nerr = nerr + abs(g - e)
  echo BIT $&k got $&g exp $&e
  if k gt 0
    let kk = k - 1
    if expb[k] ne expb[kk]
      let ta = t0 + (k-0.5)*ui
      meas tran tx when v(dout)=$&vh cross=1 from=$&ta
      let tb = tx - 90e-12
      meas tran tc when v(clk6g)=$&vh cross=last from=$&tb to=$&tx
      let dq = tx - tc
      if dq lt dqmin
        let dqmin = dq
      end
      if dq gt dqmax
        let dqmax = dq
      end
      if k - kprev = 1
        let w = tx - tprev
        if w lt uimin
          let uimin = w
        end
        if w gt uimax
          let uimax = w
        end
      end
      let tprev = tx
      let kprev = k
    end
  end
  let k = k + 1
end
echo RESULT bit_errors $&nerr of 64
echo RESULT clk6g_to_dout_min $&dqmin max $&dqmax
echo RESULT single_ui_min $&uimin max $&uimax
* dout edges 20-80 % (W2's d0 rising, its falling one UI later)
let v2 = 0.2*vddc
let v8 = 0.8*vddc
let ta = t0 - 40e-12
meas tran tr2080 trig v(dout) val=$&v2 rise=1 from=$&ta targ v(dout) val=$&v8 rise=1 from=$&ta
meas tran tf8020 trig v(dout) val=$&v8 fall=1 from=$&t0 targ v(dout) val=$&v2 fall=1 from=$&t0
echo RESULT dout_rise2080 $&tr2080 fall8020 $&tf8020
meas tran c15r trig v(clk1g5) val=$&v2 rise=2 targ v(clk1g5) val=$&v8 rise=2
meas tran c15f trig v(clk1g5) val=$&v8 fall=2 targ v(clk1g5) val=$&v2 fall=2
echo RESULT clk1g5_rise2080 $&c15r fall8020 $&c15f
* input charge of clk6g (a rising edge after 1.5 ns) and of d0 (its rising edge at W2's launch)
meas tran tck when v(clk6g)=$&vh rise=1 from=1.5e-9
let q1 = tck - 40e-12
let q2 = tck + 60e-12
meas tran qclk integ i(vm_clk) from=$&q1 to=$&q2
let cclk = qclk/vddc
let q1 = tl2 - 40e-12
let q2 = tl2 + 80e-12
meas tran qd0 integ i(vm_d0) from=$&q1 to=$&q2
let cd0 = qd0/vddc
echo RESULT cin_clk6g $&cclk cin_d0 $&cd0
* energy per bit over the checked words (8 words, 64 UI)
let te = t0 + 64*ui
meas tran iser avg i(vser) from=$&t0 to=$&te
let ebit = -iser*vddc*ui
echo RESULT energy_per_bit $&ebit
wrdata tb_tx_ser8.txt v(clk6g) v(dout) v(clk1g5) v(d0) v(d4) v(d7) v(xser.c6) v(xser.c6b) v(xser.c3) v(xser.c3b) v(xser.c1) v(xser.c1b) v(xser.p0) v(xser.p2) v(xser.p1) v(xser.p3) v(xser.pe) v(xser.po) v(xser.s3a) v(xser.s3b) i(vser)
.endc
.end
