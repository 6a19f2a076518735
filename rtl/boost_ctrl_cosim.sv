// boost_ctrl_cosim: boost_ctrl behind one input and one output vector, the
// top module for ngspice's XSPICE d_cosim with Icarus Verilog (ivlng).
//
// d_cosim maps its pins to a vector port MSB first: the first pin of the
// bracket list drives the highest bit. Both vectors are therefore written
// here in d_cosim pin order, left to right:
//
//   d_in  (14 pins): clk rst_n en data ready
//                    limit[5] limit[4] limit[3] limit[2] limit[1] limit[0]
//                    blank[2] blank[1] blank[0]
//   d_out (4 pins):  sel_a sel_b arm ready_en
//
// SPICE instance:
//   acosim [clk rst_n en data ready l5 l4 l3 l2 l1 l0 b2 b1 b0]
//   +      [sel_a sel_b arm ready_en] boost_ctrl_cosim
//   .model boost_ctrl_cosim d_cosim simulation="ivlng"
//   +      sim_args=["<root>/build/rtl/boost_ctrl_cosim.vvp"]
//
// ivlng reads the time step from the time unit: 1 ps keeps SPICE event
// times. This file must be the first one on the iverilog line so that
// boost_ctrl inherits the time scale, and the only top-level module.

`timescale 1ps / 1ps

module boost_ctrl_cosim (
    input  wire [13:0] d_in,
    output wire [3:0]  d_out
);

    boost_ctrl u_ctrl (
        .clk      (d_in[13]),
        .rst_n    (d_in[12]),
        .en       (d_in[11]),
        .data     (d_in[10]),
        .ready    (d_in[9]),
        .limit    (d_in[8:3]),
        .blank    (d_in[2:0]),
        .sel_a    (d_out[3]),
        .sel_b    (d_out[2]),
        .arm      (d_out[1]),
        .ready_en (d_out[0])
    );

endmodule
