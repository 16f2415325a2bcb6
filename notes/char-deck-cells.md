# Characterisation: the decks' cells cut to what the measured nodes see

catrak.characterise's transistor decks (front, strobe, strobe_xt, tx, amp) and the sampler's trip
table (catrak.sampler_mc.trip_table) cost about 58 M device-iterations at tt (BSIM-CMG devices of a
deck times ngspice's Newton iterations): the three strobe decks 24 M, the trip table 19 M, the front
decks 8.6 M, the tx decks 5.9 M. What was cut, with the figures compared, and what was tried and not
used.

## The decks' lengths stay: the strobe deck does not settle within them

The strobe deck starts from the latches' states (uic). Its reference vref (bench/char_strobe.sp: 2 k
and 10.1 k from vdd_ref with 1 pF, a 1.67 ns time constant) starts at its divider value, but rx_amp's
input devices charging from 0 V lift it by about 2 mV in the first 100 ps, and it then decays with
that time constant: its mean over a period at tt was 117.24, 117.65, 117.01, ... 116.25, 116.18 mV
over the deck's eleven periods (divider value 115.50 mV; at ss 110.91 ... 110.44 against 109.73).
The pad's crossing of vref and so every strobe figure drift with it (pads_rx after douts 67.90 ps at
1.23 ns, 67.80 ps at 1.90 ns at tt), and the figures read over 1.3 to 1.9 ns carry about 0.7 mV of
vref (0.15 ps at tt, about 0.3 ps at ss with its slower pad edges). A deck started from a settled
vref would move the figures by about that, beyond the 0.2 ps that the fit is checked to against the
figures measured this way; so would an earlier window:

| window (ns) | tt cki / ckib / duty (ps) | ss | ss, doubled wires |
|---|---|---|---|
| 1.1 - 1.7 | +0.03 / -0.07 / -0.19 | -0.02 / -0.12 / +0.19 | -0.06 / -0.19 / -0.23 |
| 1.0 - 1.6 | +0.01 / -0.11 / -0.11 | -0.05 / -0.22 / -0.13 | +0.04 / -0.01 / -0.23 (ckq -0.52) |
| 0.9 - 1.5 | +0.02 / -0.11 / -0.11 | +0.03 / -0.08 / -0.13 (ckq -0.40) | -0.49 / +1.56 / +0.81 |

(the reference decks' own waveforms read over the earlier windows: the transient before a time does
not depend on where it stops). The crosstalk deck's figures move with its edges: read to 1.80 ns
instead of 1.86 ns, gain_pp moved by +5.5 % at ss with doubled wires (gain_buf -1.3 %); and the front
deck's step window does not settle either (the long 1 read 3 periods after its start instead of 5:
high_mv -5.8 mV at tt, -7.6 at ff; 4 periods: -2.2, -2.9 mV). So the cuts below leave every deck's
timeline as it was and take out devices that the measured nodes do not see, or work that does not
change a decision.

## Cut

1. The strobe decks' clock-pin loads (strobe_v0, strobe_xt, strobe_v1): the data sampler on cki and
   on ckib (data inputs static) and the detector on cki and ckq (dq held low) are their cells' first
   stages only (characterise.clock_load_cell, CKLOAD): rx_sa's clock inverter and StrongARM (Nci,
   Nt, N1..N10: 13 of 61 devices), rx_pcpd's two 10-fin clock-input inverters and the stages they
   drive (12 of 194). clock_load_cell fails where a device left out touches an interior node.
2. The strobe receiver in those decks (a copy of bench/rx_dqs_path.sp the runner writes): its delay
   line at the deck's code with the unit loads of the bits that are off tied to VSS, which their
   reset devices held them at on the cell of that time (dline_code_cell: 58 reset devices fewer at
   code 69; on today's cell it merges each node's enabled units and its disabled ones instead:
   notes/rx_dline-interleaved-table.md); its two dummy
   samplers stay whole. (A first version also stood behavioural sources of their static levels in
   for the dummies' trim inverters, 20 devices each, 40 of a deck; they are not kept, since no
   ideal source stands in for part of a block: that table's strobe figures below are of that
   version, and the decks now have 747 devices, about 6 % more device-iterations than in the table.)
3. The tx decks' serialiser (tx_v0, tx_v1): tx_ser8 fed 1010 is its clock tree, div2 and stage 3
   with stage 2's outputs held at the word's levels (pe at VDD, po at VSS, where the whole cell's
   settle one word after the start and stay), ser_1010_cell: 132 devices in the deck instead of 436.
4. The tx decks start from the divider's and the rails' states (uic) always. The whole deck's
   operating point failed at tt and ff (6,049 and 6,569 Newton iterations of tx_v0 before it gave
   up, which spice_runs.jsonl does not record, then the same deck from these states) and converged
   at ss; the deck with tx_ser8_1010 also converged at ff, and that start moved clk_to_dout by
   +0.04 ps there and bit 7's cal code from 9 to 10 in the training.
5. The trip table: each search step's DC point starts from a guess of the reset state
   (sampler_mc.DC_GUESS: Newton from it instead of dynamic gmin stepping from zero, the same
   solution), and the step's third decision is read 120 ps after its clock period began instead of
   167 ps (the SR latch holds it from its decision on; the slowest seen was a level 72 ps after its
   clock edge, inside the memory window at ss with doubled wires). A search with a step whose q2 or
   q3 is not a logic level there is run again with the late reading.

## Tried and not used

- The strobe receiver's dummy samplers as clock-load cells too (like item 1): 96 devices fewer, but
  dqs_clk moved by -0.04 ps, the sout slopes by -1.1 and -0.4 %, pad_to_sout by -0.05 to -0.07 ps
  and gain_amp_resid_ps by -75 % at tt: their kickback on sout is part of the strobe's edges.
- The front deck's two samplers with static trims (as in item 2): 40 devices fewer (238), but its
  Newton iterations rose 4.6 % (4.49 M device-iterations instead of 5.01 M) and baseline_pp_mv moved
  by -2.3 %, kickback_mv by -1.2 %, the victim pulse by up to 2.0 mV (0.5 % of its peak) at tt.
- The delay line's unit loads of one state on one chain node merged into one of their fins summed
  (after item 2: 67 devices fewer, 640 in the strobe deck; their gates on one of the bits' code
  lines, which carry the same static level): the training's codes stayed at all four corners,
  but cki's duty error moved by +0.019 ps at tt, -0.025 ps at ff and -0.090 ps at ss with doubled
  wires (eye_minus_cki by -0.086 ps there), against 0.003 ps without the merge; parallel devices of
  the same fins per unit should not move it, so it is the gates' lines joined, not understood
  further. Not kept.
- A looser reltol on the strobe deck at tt: 3e-3 gave 6 % fewer iterations, 1e-2 11 % fewer; not
  compared further.
- The trip table's band narrowed by predicting each code from searched codes on both sides (a
  binary order, 2.5 mV instead of 4 mV where the neighbours are close): about 7 % fewer transients
  at tt by the recorded table (156 of 168 steps inside the band), since the guard must stay 2 mV:
  at ss with doubled wires the memory window at code 0 is about 2 mV wide (46.0 to 47.5 mV mixed,
  45.5 below, 48.0 above). Not made.

## Figures

`python3 -m catrak.characterise --corner C --parts tx,pulse,timing,amp,sampler,xstrobe --jobs 2`
(with the model bench's strobe deck at vdd - 35 mV) against the whole characterisations of the
unchanged tree at the same corners; device-iterations from the runs' records (the reference decks'
devices counted with catrak.spice.deck_devices), in millions:

| deck | tt before / after | ss | ff | ss, doubled wires |
|---|---|---|---|---|
| strobe_v0 (1083 -> 707 devices) | 8.01 / 5.06 | 7.34 / 4.75 | 8.63 / 5.57 | 7.19 / 4.68 |
| strobe_v1 (model bench only) | 7.90 / 5.08 | 7.28 / 4.74 | 8.67 / 5.51 | 7.17 / 4.67 |
| strobe_xt (1091 -> 715) | 8.20 / 5.25 | 7.50 / 4.87 | 8.87 / 5.73 | 7.34 / 4.80 |
| tx_v0 + tx_v1 (436 -> 132) | 5.86 / 1.81 | 7.87 / 1.74 | 6.08 / 1.88 | 7.84 / 1.73 |
| sampler (trip table and clk to q) | 19.30 / 15.82 | 14.68 / 11.99 | 19.56 / 15.10 | 13.75 / 11.23 |
| front_v0, front_v1, amp (unchanged) | 8.60 | 8.32 | 8.43 | 8.32 |
| all | 57.87 / 41.64 (0.72) | 52.99 / 36.40 (0.69) | 60.24 / 42.23 (0.70) | 51.60 / 35.42 (0.69) |
| all but strobe_v1 (the lane's) | 49.97 / 36.55 (0.73) | 45.70 / 31.65 (0.69) | 51.57 / 36.72 (0.71) | 44.43 / 30.75 (0.69) |

Not in the before column: the whole tx decks' failed operating points at tt and ff (about 12,300
and 12,200 Newton iterations, 5.4 M and 5.3 M device-iterations). The trip table's Newton
iterations at tt: 243,435 instead of 296,940, time points 82,420 instead of 89,574.

Every fit.json figure against the reference: the pulses, amp and every sampler figure (the 32
trips, clk_to_q) equal; the largest timing differences 0.005 ps at tt (tx.clk_to_pad_ps), 0.036 ps
at ss (tx.clk_to_pad_fall_ps), 0.020 ps at ff (tx.clk_to_pad_ps), 0.040 ps at ss with doubled wires
(tx.clk_to_dout_fall_ps; eye_minus_cki 0.003, 0.014, 0.0001 and 0.027 ps); strobe_xt's gains
within 0.34 % (gain_amp at ff), its pad slopes within 0.02 %; char_details' tx.pad_mid_mv within
0.70 mV (0.27 %, tt), the strobe segments the datasheet reads within 0.01 ps. catrak.train on the
reference fit with these sections put in gave the reference's codes.json at all four corners (delay
codes 64, 45, 57, 19; every trim, cal code and step). The whole tree run again at tt from its
commit (one characterisation of these parts, the tx decks now started from uic directly) gave the
same fit_partial.json number for number.
