// catrak_top -- what the OpenROAD flow implements: the sixteen DQ bits' words on the strobe's
// word clock, through the clock crossing, into the slice's logic at 750 MHz.
//
//   rck, rx_e, rx_o, rx_u --> catrak_crossing --> rx_word, rx_up, rx_valid --> catrak_logic
//                             catrak_crossing <-- recentre <------ rx_recentre -- catrak_logic
//                             catrak_crossing --> rx_err --------> rx_err ------> catrak_logic
//   rst (async) ------------------>   (rst_sync a domain)    rst_clk ----------------> rst
//   clk (750 MHz) -----------------------------------------------------------------> clk
//   bus_* <------------------------------------------------------------------------> bus_*
//                           trim, dline, cal, dskw_code, zero_in, busy, done, track_on <--
//
// The sixteen rx_last2to1 sit inside (in catrak_crossing), so that the FIFO is written on the
// 1.5 GHz clock with a write enable and no clock is generated on a divider's output; the flow
// then times the last 2:1 at 1.5 GHz too. The sixteen bits' word clocks are one clock (the strobe
// divided from one reset edge, catrak_crossing's header), so one port rck carries it. Every clock
// is a port (flow/catrak_top.sdc).
`timescale 1ps/1ps
`default_nettype none

module catrak_top (
    input  wire          clk,            // the logic's 750 MHz clock
    input  wire          rst,            // asynchronous, active high
    input  wire          rck,            // the strobe's 1.5 GHz word clock (an even rx_dmx4's clkout)
    input  wire  [63:0]  rx_e,           // bit b's even rx_dmx4 q0..q3 at [4b +: 4]
    input  wire  [63:0]  rx_o,           // bit b's odd rx_dmx4 q0..q3
    input  wire  [63:0]  rx_u,           // bit b's detector up, four a 1.5 GHz cycle
    input  wire          bus_en,
    input  wire          bus_we,
    input  wire  [7:0]   bus_addr,
    input  wire  [31:0]  bus_wdata,
    output wire  [31:0]  bus_rdata,
    output wire  [159:0] trim,
    output wire  [6:0]   dline,
    output wire  [63:0]  cal,
    output wire  [95:0]  dskw_code,      // bit b's read deskew at [6 b +: 6] (DSKW[b])
    output wire          zero_in,
    output wire          busy,
    output wire          done,
    output wire          track_on
);
    wire         rst_clk, rx_valid, rx_recentre, rx_err;
    wire [255:0] rx_word;
    wire [127:0] rx_up;

    catrak_crossing #(.NB(16)) u_cross (
        .rst(rst), .rck(rck), .rx_e(rx_e), .rx_o(rx_o), .rx_u(rx_u), .clk(clk),
        .rst_clk(rst_clk), .rx_word(rx_word), .rx_up(rx_up), .rx_valid(rx_valid),
        .recentre(rx_recentre), .rx_err(rx_err));

    catrak_logic u_logic (
        .clk(clk), .rst(rst_clk), .bus_en(bus_en), .bus_we(bus_we), .bus_addr(bus_addr),
        .bus_wdata(bus_wdata), .bus_rdata(bus_rdata), .rx_word(rx_word), .rx_up(rx_up),
        .rx_valid(rx_valid), .rx_recentre(rx_recentre), .rx_err(rx_err),
        .trim(trim), .dline(dline), .cal(cal), .dskw_code(dskw_code), .zero_in(zero_in),
        .busy(busy), .done(done), .track_on(track_on));
endmodule

`default_nettype wire
