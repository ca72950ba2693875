`timescale 1ns / 100ps

module bosc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_fast,
    input  logic        start,
    input  logic        vco_a,
    input  logic        vco_b,
    output logic [11:0] count_a,
    output logic [11:0] count_b,
    output logic        done,
    output logic        sel_rail,
    output logic        sel_lo,
    output logic        sel_hi,
    output logic [4:0]  trim,
    output logic        trim_half,
    output logic        cal_done,
    output logic [11:0] lo_a,
    output logic [11:0] lo_b,
    output logic [11:0] hi_a,
    output logic [11:0] hi_b
);

    logic        enable;
    logic        clear;
    logic        window_a;
    logic        enable_b;
    logic [11:0] counter_a;
    logic [11:0] counter_b;

    // While calibrating, counter B takes its window from A's synchronised
    // enable, so only B's phase quantises the count difference. Once
    // calibrated each channel counts over its own window, and their
    // quantisation stays independent. cal_done moves only while both are low.
    assign enable_b = cal_done ? enable : window_a;

    bosc_counter counter_channel_a (
        .vco    (vco_a),
        .rst_n  (rst_n),
        .enable (enable),
        .clear  (clear),
        .window (window_a),
        .count  (counter_a)
    );

    bosc_counter counter_channel_b (
        .vco    (vco_b),
        .rst_n  (rst_n),
        .enable (enable_b),
        .clear  (clear),
        .window (),
        .count  (counter_b)
    );

    bosc_seq sequencer (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_fast (test_fast),
        .start     (start),
        .counter_a (counter_a),
        .counter_b (counter_b),
        .enable    (enable),
        .clear     (clear),
        .count_a   (count_a),
        .count_b   (count_b),
        .done      (done),
        .sel_rail  (sel_rail),
        .sel_lo    (sel_lo),
        .sel_hi    (sel_hi),
        .trim      (trim),
        .trim_half (trim_half),
        .cal_done  (cal_done),
        .lo_a      (lo_a),
        .lo_b      (lo_b),
        .hi_a      (hi_a),
        .hi_b      (hi_b)
    );

endmodule
