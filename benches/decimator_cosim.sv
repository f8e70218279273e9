// Decimator wrapper for ngspice d_cosim

`timescale 1ns / 1ps

module decimator_cosim (
    input  logic [6:0]  pins_in,
    output logic [14:0] pins_out
);

    // Pack ports as {clk, pd, dp, dn, m_sel} and {count, valid}
    decimator core (
        .clk   (pins_in[6]),
        .pd    (pins_in[5]),
        .dp    (pins_in[4]),
        .dn    (pins_in[3]),
        .m_sel (pins_in[2:0]),
        .count (pins_out[14:1]),
        .valid (pins_out[0])
    );

endmodule
