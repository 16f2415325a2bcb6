* tb_rx_dmx4
.include header.spice
.include kit.spice
.include ../cells/lc_dff.sp
.include ../cells/lc_latch.sp
.include ../cells/rx_dmx4.sp

.param tclk0 = 100p
.param t6 = 166.667p
.param d_lag = 30p
.csparam vddc = {vdd}
.csparam tclk0c = {tclk0}
.csparam d_lagc = {d_lag}

* ---- supplies: the demux's own (measured), and one for the bench's clock and data drivers
Vdmx vdd_dmx 0 {vdd}
Vstim vdd_stim 0 {vdd}

* ---- 6 GHz sampler clock: 50 ohm source, 15 ps edges, first rising edge at tclk0, kit BUFx4
Vclk clk_src 0 PULSE(0 {vdd} {tclk0-7.5p} 15p 15p 68.333p 166.667p)
Rclk clk_src clk_in 50
Xclkb clk_in vdd_stim 0 clk BUFx4_ASAP7_75t_R

* ---- data as a sampler's output: bit n launched d_lag after the n-th clock source rising edge
*      (n = 0, 1, ...; 10 ps PWL edges), through a 2-fin rvt inverter (the PWL carries the inverse)
*      bits: 10100010000110001000010000110010001000011111
Vd dsrc 0 PWL(0 {0*vdd} {tclk0+1*t6+d_lag-5p} {0*vdd} {tclk0+1*t6+d_lag+5p} {1*vdd} {tclk0+2*t6+d_lag-5p} {1*vdd} {tclk0+2*t6+d_lag+5p} {0*vdd} {tclk0+3*t6+d_lag-5p} {0*vdd} {tclk0+3*t6+d_lag+5p} {1*vdd} {tclk0+6*t6+d_lag-5p} {1*vdd} {tclk0+6*t6+d_lag+5p} {0*vdd} {tclk0+7*t6+d_lag-5p} {0*vdd} {tclk0+7*t6+d_lag+5p} {1*vdd} {tclk0+11*t6+d_lag-5p} {1*vdd} {tclk0+11*t6+d_lag+5p} {0*vdd} {tclk0+13*t6+d_lag-5p} {0*vdd} {tclk0+13*t6+d_lag+5p} {1*vdd} {tclk0+16*t6+d_lag-5p} {1*vdd} {tclk0+16*t6+d_lag+5p} {0*vdd} {tclk0+17*t6+d_lag-5p} {0*vdd} {tclk0+17*t6+d_lag+5p} {1*vdd} {tclk0+21*t6+d_lag-5p} {1*vdd} {tclk0+21*t6+d_lag+5p} {0*vdd} {tclk0+22*t6+d_lag-5p} {0*vdd} {tclk0+22*t6+d_lag+5p} {1*vdd} {tclk0+26*t6+d_lag-5p} {1*vdd} {tclk0+26*t6+d_lag+5p} {0*vdd} {tclk0+28*t6+d_lag-5p} {0*vdd} {tclk0+28*t6+d_lag+5p} {1*vdd} {tclk0+30*t6+d_lag-5p} {1*vdd} {tclk0+30*t6+d_lag+5p} {0*vdd} {tclk0+31*t6+d_lag-5p} {0*vdd} {tclk0+31*t6+d_lag+5p} {1*vdd} {tclk0+34*t6+d_lag-5p} {1*vdd} {tclk0+34*t6+d_lag+5p} {0*vdd} {tclk0+35*t6+d_lag-5p} {0*vdd} {tclk0+35*t6+d_lag+5p} {1*vdd} {tclk0+39*t6+d_lag-5p} {1*vdd} {tclk0+39*t6+d_lag+5p} {0*vdd})
Ndp d dsrc vdd_stim vdd_stim pmos_rvt nfin=2 l=21n
Ndn d dsrc 0 0 nmos_rvt nfin=2 l=21n
Cw_d d 0 {0.15f*cscale*wirescale}

* ---- the demux and its loads: q0..q3 0.6 fF each (RTL flip-flop pins), clkout 4 fF
Xdmx d clk q0 q1 q2 q3 clkout vdd_dmx 0 rx_dmx4
Cl_q0 q0 0 {0.6f*cscale}
Cl_q1 q1 0 {0.6f*cscale}
Cl_q2 q2 0 {0.6f*cscale}
Cl_q3 q3 0 {0.6f*cscale}
Cl_clkout clkout 0 {4f*cscale}

* ---- start state of the dividers (no reset): each divider's q and its master node mq low
.ic v(xdmx.div2_q)=0 v(xdmx.xdiv2.mq)=0 v(xdmx.div4_q)=0 v(xdmx.xdiv4.mq)=0

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 7.583n 0 1p
let vh = vddc/2
let t6c = 166.667e-12
compose bits values 1 0 1 0 0 0 1 0 0 0 0 1 1 0 0 0 1 0 0 0 0 1 0 0 0 0 1 1 0 0 1 0 0 0 1 0 0 0 0 1 1 1 1 1
* d at the demux pin against the clk pin (both mid-swing), for bit 5
let ta = tclk0c + 5*t6c - 20e-12
meas tran tck5 when v(clk)=$&vh rise=1 from=$&ta
meas tran td5 when v(d)=$&vh cross=1 from=$&tck5
let dlagpin = td5 - tck5
echo RESULT d_after_clk_rise_at_pins $&dlagpin
* each clkout rising edge te from 1 ns on: q0..q3 read at te + 333 ps against the bits;
* q3 is expected to be the last bit launched at least 230 ps before te (q0 three bits older)
let j = 1
let nerr = 0
let nw = 0
let chmin = 1
let chmax = -1
let tend = 7.5833e-09 - 400e-12
meas tran te when v(clkout)=$&vh rise=1 from=1e-9
while te < tend
  let tr = te + 333.333e-12
  let n3 = floor((te - 230e-12 - tclk0c - d_lagc)/t6c)
  let m = 0
  while m < 4
    let idx = n3 - 3 + m
    if m = 0
      meas tran qv find v(q0) at=$&tr
    end
    if m = 1
      meas tran qv find v(q1) at=$&tr
    end
    if m = 2
      meas tran qv find v(q2) at=$&tr
    end
    if m = 3
      meas tran qv find v(q3) at=$&tr
    end
    let g = qv gt vh
    let e = bits[idx]
    let nerr = nerr + abs(g - e)
    echo WORD $&nw q$&m got $&g exp $&e bit $&idx
    let m = m + 1
  end
  let nw = nw + 1
  let tf = te + 1p
let tq = te + 600e-12
  meas tran te when v(clkout)=$&vh rise=1 from=$&tf
end
echo RESULT words $&nw bit_errors $&nerr
* when q0..q3 change after clkout rising: first and last crossing of any q in (te, te+600 ps)
let j = 1
meas tran te when v(clkout)=$&vh rise=1 from=1e-9
while te < tend
  let tq = te + 600e-12
  meas tran x0 when v(q0)=$&vh cross=1 from=$&te to=$&tq
  meas tran x1 when v(q1)=$&vh cross=1 from=$&te to=$&tq
  meas tran x2 when v(q2)=$&vh cross=1 from=$&te to=$&tq
  meas tran x3 when v(q3)=$&vh cross=1 from=$&te to=$&tq
  let tf = te + 1p
  meas tran te when v(clkout)=$&vh rise=1 from=$&tf
end
* energy over 32 bits (8 words) from 1.5 ns
let t1 = 1.5e-9
let t2 = t1 + 32*t6c
meas tran idmx avg i(vdmx) from=$&t1 to=$&t2
let ebit = -idmx*vddc*t6c
echo RESULT energy_per_demuxed_bit $&ebit
wrdata tb_rx_dmx4.txt v(clk) v(d) v(clkout) v(q0) v(q1) v(q2) v(q3) v(xdmx.ckn) v(xdmx.c3) v(xdmx.c3b) v(xdmx.c1) v(xdmx.c1b) v(xdmx.xa) v(xdmx.yam) v(xdmx.ya) v(xdmx.yb) v(xdmx.xo) v(xdmx.yo) i(vdmx)
.endc
.end
