`timescale 1ns / 100ps

module bosc_ctrl_cosim (
    input  logic [0:5]  digital_in,
    output logic [0:10] control_out,
    output logic [0:23] count_out,
    output logic [0:23] lo_out,
    output logic [0:23] hi_out
);

    // d_cosim maps the first node of an instance to the leftmost bit of the
    // first port, so the vectors are ascending. The Icarus shim carries at
    // most 32 bits a port, so the outputs take four ports in a fixed order.
    bosc_ctrl logic_top (
        .clk       (digital_in[0]),
        .rst_n     (digital_in[1]),
        .test_fast (digital_in[2]),
        .start     (digital_in[3]),
        .vco_a     (digital_in[4]),
        .vco_b     (digital_in[5]),
        .done      (control_out[0]),
        .cal_done  (control_out[1]),
        .sel_rail  (control_out[2]),
        .sel_lo    (control_out[3]),
        .sel_hi    (control_out[4]),
        .trim      (control_out[5:9]),
        .trim_half (control_out[10]),
        .count_a   (count_out[0:11]),
        .count_b   (count_out[12:23]),
        .lo_a      (lo_out[0:11]),
        .lo_b      (lo_out[12:23]),
        .hi_a      (hi_out[0:11]),
        .hi_b      (hi_out[12:23])
    );

endmodule
