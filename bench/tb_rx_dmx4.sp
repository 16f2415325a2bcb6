* tb_rx_dmx4 -- bench of the 1:4 demux rx_dmx4 (cells/rx_dmx4.sp) at one corner.
*
* How to run: from a run folder that holds
*   header.spice  the corner header (python3 -c "from catrak import spice; print(spice.header_text('tt')[0])"
*                 from the project root, with 'ss' or 'ff' for the other corners)
*   kit.spice     the kit buffer BUFx4_ASAP7_75t_R as catrak.kit.extract writes it
*   .spiceinit    one thread and the kit's OSDI model (catrak.spice.write_spiceinit)
* run `ngspice -b <project>/bench/tb_rx_dmx4.sp`; the cells are included relative to this deck.
* It prints RESULT lines and one WORD line per checked output bit, and writes tb_rx_dmx4.txt in the run
* folder.
*
* Set-up:
*   clk: the sampler clock, a PULSE 0 -> vdd (15 ps edges, first rising edge at tclk0 = 100 ps, 6 GHz)
*     behind 50 ohm into a kit BUFx4 (the lane's cki / ckib come from dqs_dist, not simulated here).
*   d: a sampler's output: bit n launched d_lag = 30 ps after the n-th clock-source rising edge (PWL,
*     10 ps edges) through a 2-fin rvt inverter; at the pins d then changes about 21-23 ps after clk
*     rises and holds one period (166.7 ps). 44 bits from a fixed seed (listed below).
*   loads: q0..q3 0.6 fF each (RTL flip-flop pins), clkout 4 fF; the cell's own wires are in the cell.
*   start state: .ic on the dividers (below); rst held low.
* Checks: at each of 10 clkout rising edges te from 1 ns on, q0..q3 are read at te + 333 ps (as the lane
*   reads them) and compared with the bits: q3 is expected to be the last bit launched at least 255 ps (source edge + d_lag)
*   before te, q0 the bit three clock periods older (q0 oldest).
* Figures: d against clk at the pins, bit errors, when q0..q3 change after clkout rising (the q stable
*   window), first clkout rising edge, clkout 20-80 % edges, input charge of clk and d over one edge
*   (divided by vdd), demux energy per demuxed bit (mean current of Vdmx over 32 bits, times vdd, times
*   one clk period).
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
Xclkb clk_in vdd_stim 0 clk_b BUFx4_ASAP7_75t_R
* 0 V meters between the drivers and the cell's pins (input charge, hence input capacitance)
Vm_clk clk_b clk 0
Vm_d d_b d 0

* ---- data as a sampler's output: bit n launched d_lag after the n-th clock source rising edge
*      (n = 0, 1, ...; 10 ps PWL edges), through a 2-fin rvt inverter (the PWL carries the inverse)
*      bits: 10100010000110001000010000110010001000011111
Vd dsrc 0 PWL(0 {0*vdd} {tclk0+1*t6+d_lag-5p} {0*vdd} {tclk0+1*t6+d_lag+5p} {1*vdd} {tclk0+2*t6+d_lag-5p} {1*vdd} {tclk0+2*t6+d_lag+5p} {0*vdd} {tclk0+3*t6+d_lag-5p} {0*vdd} {tclk0+3*t6+d_lag+5p} {1*vdd} {tclk0+6*t6+d_lag-5p} {1*vdd} {tclk0+6*t6+d_lag+5p} {0*vdd} {tclk0+7*t6+d_lag-5p} {0*vdd} {tclk0+7*t6+d_lag+5p} {1*vdd} {tclk0+11*t6+d_lag-5p} {1*vdd} {tclk0+11*t6+d_lag+5p} {0*vdd} {tclk0+13*t6+d_lag-5p} {0*vdd} {tclk0+13*t6+d_lag+5p} {1*vdd} {tclk0+16*t6+d_lag-5p} {1*vdd} {tclk0+16*t6+d_lag+5p} {0*vdd} {tclk0+17*t6+d_lag-5p} {0*vdd} {tclk0+17*t6+d_lag+5p} {1*vdd} {tclk0+21*t6+d_lag-5p} {1*vdd} {tclk0+21*t6+d_lag+5p} {0*vdd} {tclk0+22*t6+d_lag-5p} {0*vdd} {tclk0+22*t6+d_lag+5p} {1*vdd} {tclk0+26*t6+d_lag-5p} {1*vdd} {tclk0+26*t6+d_lag+5p} {0*vdd} {tclk0+28*t6+d_lag-5p} {0*vdd} {tclk0+28*t6+d_lag+5p} {1*vdd} {tclk0+30*t6+d_lag-5p} {1*vdd} {tclk0+30*t6+d_lag+5p} {0*vdd} {tclk0+31*t6+d_lag-5p} {0*vdd} {tclk0+31*t6+d_lag+5p} {1*vdd} {tclk0+34*t6+d_lag-5p} {1*vdd} {tclk0+34*t6+d_lag+5p} {0*vdd} {tclk0+35*t6+d_lag-5p} {0*vdd} {tclk0+35*t6+d_lag+5p} {1*vdd} {tclk0+39*t6+d_lag-5p} {1*vdd} {tclk0+39*t6+d_lag+5p} {0*vdd})
Ndp d_b dsrc vdd_stim vdd_stim pmos_rvt nfin=2 l=21n
Ndn d_b dsrc 0 0 nmos_rvt nfin=2 l=21n
Cw_d d_b 0 {0.15f*cscale*wirescale}

* ---- the demux and its loads: q0..q3 0.6 fF each (RTL flip-flop pins), clkout 4 fF
* rst held low (the dividers' reset is exercised with rx_rstsync in catrak/framing.py); start state below
Vrst rst 0 0
Xdmx d clk rst q0 q1 q2 q3 clkout vdd_dmx 0 rx_dmx4
Cl_q0 q0 0 {0.6f*cscale}
Cl_q1 q1 0 {0.6f*cscale}
Cl_q2 q2 0 {0.6f*cscale}
Cl_q3 q3 0 {0.6f*cscale}
Cl_clkout clkout 0 {4f*cscale}

* ---- start state of the dividers (rst held low): each divider's q and its master node mq low
.ic v(xdmx.div2_q)=0 v(xdmx.xdiv2.mq)=0 v(xdmx.div4_q)=0 v(xdmx.xdiv4.mq)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 7.883n 0 1p
let vh = vddc/2
let t6c = 166.667e-12
let v2 = 0.2*vddc
let v8 = 0.8*vddc
compose bits values 1 0 1 0 0 0 1 0 0 0 0 1 1 0 0 0 1 0 0 0 0 1 0 0 0 0 1 1 0 0 1 0 0 0 1 0 0 0 0 1 1 1 1 1
* d at the demux pin against the clk pin (both mid-swing), at the first bit that differs from the one before
let ta = tclk0c + 1*t6c - 20e-12
meas tran tckn when v(clk)=$&vh rise=1 from=$&ta
meas tran tdn when v(d)=$&vh cross=1 from=$&tckn
let dlagpin = tdn - tckn
echo RESULT d_after_clk_rise_at_pins $&dlagpin
* each clkout rising edge te from 1 ns on: q0..q3 read at te + 333 ps against the bits;
* q3 is expected to be the last bit launched at least 255 ps before te (q0 three bits older).
* Also: the first and last crossing of any q in (te, te + 600 ps) (q stable window).
let nerr = 0
let nw = 0
let chmin = 1
let chmax = -1
let j = 1
while j le 10
  meas tran te when v(clkout)=$&vh rise=$&j from=1e-9
  if 1
    let tr = te + 333.333e-12
    let tq = te + 600e-12
    let n3 = floor((te - 255e-12 - tclk0c - d_lagc)/t6c)
    let m = 0
    while m lt 4
      let idx = n3 - 3 + m
      let x = 1
      let idx4 = idx - 4
      if m = 0
        meas tran qv find v(q0) at=$&tr
        if nw gt 0
        if bits[idx] ne bits[idx4]
          meas tran x when v(q0)=$&vh cross=1 from=$&te to=$&tq
        end
        end
      end
      if m = 1
        meas tran qv find v(q1) at=$&tr
        if nw gt 0
        if bits[idx] ne bits[idx4]
          meas tran x when v(q1)=$&vh cross=1 from=$&te to=$&tq
        end
        end
      end
      if m = 2
        meas tran qv find v(q2) at=$&tr
        if nw gt 0
        if bits[idx] ne bits[idx4]
          meas tran x when v(q2)=$&vh cross=1 from=$&te to=$&tq
        end
        end
      end
      if m = 3
        meas tran qv find v(q3) at=$&tr
        if nw gt 0
        if bits[idx] ne bits[idx4]
          meas tran x when v(q3)=$&vh cross=1 from=$&te to=$&tq
        end
        end
      end
      let g = qv gt vh
      let e = bits[idx]
      let nerr = nerr + abs(g - e)
      echo WORD $&nw q$&m got $&g exp $&e bit $&idx
      if x lt 1
        let dx = x - te
        if dx lt chmin
          let chmin = dx
        end
        if dx gt chmax
          let chmax = dx
        end
      end
      let m = m + 1
    end
    let nw = nw + 1
  end
  let j = j + 1
end
echo RESULT words $&nw bit_errors $&nerr
echo RESULT q_change_after_clkout_rise_min $&chmin max $&chmax
meas tran tc1 when v(clkout)=$&vh rise=1
echo RESULT first_clkout_rise $&tc1
meas tran ckr trig v(clkout) val=$&v2 rise=2 targ v(clkout) val=$&v8 rise=2
meas tran ckf trig v(clkout) val=$&v8 fall=2 targ v(clkout) val=$&v2 fall=2
echo RESULT clkout_rise2080 $&ckr fall8020 $&ckf
* input charge of clk (a rising edge after 1.5 ns) and of d (its edge at the bit measured above)
meas tran tck when v(clk)=$&vh rise=1 from=1.5e-9
let q1 = tck - 40e-12
let q2 = tck + 60e-12
meas tran qclk integ i(vm_clk) from=$&q1 to=$&q2
let cclk = qclk/vddc
let q1 = tdn - 40e-12
let q2 = tdn + 60e-12
meas tran qd integ i(vm_d) from=$&q1 to=$&q2
let cd = qd/vddc
echo RESULT cin_clk $&cclk cin_d_signed $&cd
* energy over 32 bits (8 words) from 1.5 ns
let t1 = 1.5e-9
let t2 = t1 + 32*t6c
meas tran idmx avg i(vdmx) from=$&t1 to=$&t2
let ebit = -idmx*vddc*t6c
echo RESULT energy_per_demuxed_bit $&ebit
wrdata tb_rx_dmx4.txt v(clk) v(d) v(clkout) v(q0) v(q1) v(q2) v(q3) v(xdmx.ckn) v(xdmx.c3) v(xdmx.c3b) v(xdmx.c1) v(xdmx.c1b) v(xdmx.xa) v(xdmx.yam) v(xdmx.ya) v(xdmx.yb) v(xdmx.xo) v(xdmx.yo) i(vdmx)
.endc
.end
