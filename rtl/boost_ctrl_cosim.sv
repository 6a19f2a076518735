// boost_ctrl behind one input and one output vector, the top module for ngspice's d_cosim.

// ivlng takes its time step from the time unit. This file must come first on the iverilog line so
// that boost_ctrl inherits the 1 ps scale, and it must be the only top-level module.
`timescale 1ps / 1ps

module boost_ctrl_cosim (
    input  wire [15:0] d_in,    // clk rst_n en data ready limit[5:0] blank[2:0] mode ook_tone
    output wire [3:0]  d_out    // sel_a sel_b arm ready_en
);

    // PIN ORDER
    // d_cosim drives the highest bit from the first pin of its bracket list
    boost_ctrl u_ctrl (
        .clk      (d_in[15]),
        .rst_n    (d_in[14]),
        .en       (d_in[13]),
        .data     (d_in[12]),
        .ready    (d_in[11]),
        .limit    (d_in[10:5]),
        .blank    (d_in[4:2]),
        .mode     (d_in[1]),
        .ook_tone (d_in[0]),
        .sel_a    (d_out[3]),
        .sel_b    (d_out[2]),
        .arm      (d_out[1]),
        .ready_en (d_out[0])
    );

endmodule
