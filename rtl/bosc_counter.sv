`timescale 1ns / 100ps

module bosc_counter (
    input  logic        vco,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    output logic        window,
    output logic [11:0] count
);

    logic [1:0] enable_sync;
    logic [1:0] clear_sync;
    logic       counter_rst_n;
    logic       carry_clock;
    logic       upper_rst_n;

    // enable and clear into the vco domain
    always_ff @(posedge vco or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= 2'b00;
            clear_sync  <= 2'b11;
        end else begin
            enable_sync <= {enable_sync[0], enable};
            clear_sync  <= {clear_sync[0], clear};
        end
    end

    assign window = enable_sync[1];

    // The clear comes from a flop, so it is safe as an asynchronous reset. It
    // is released only while enable is low, when no stage toggles.
    assign counter_rst_n = rst_n & ~clear_sync[1];

    // first stage at the vco rate
    always_ff @(posedge vco or negedge counter_rst_n) begin
        if (!counter_rst_n)
            count[0] <= 1'b0;
        else if (enable_sync[1])
            count[0] <= ~count[0];
    end

    // The upper stages count on the falling edge of count[0]. Synthesis
    // instantiates a named kit inverter here, so the flow has a gate after the
    // register to carry the divided clock. Their clock arrives through count[0]
    // after a clear from the same vco edge, so a kit delay cell on their clear
    // keeps its removal check met at the fast corner.
`ifdef SYNTHESIS
    sg13g2_inv_1 carry_inverter (.A(count[0]), .Y(carry_clock));
    sg13g2_dlygate4sd3_1 clear_delay (.A(counter_rst_n), .X(upper_rst_n));
`else
    assign carry_clock = ~count[0];
    assign upper_rst_n = counter_rst_n;
`endif

    // upper stages at half the vco rate
    always_ff @(posedge carry_clock or negedge upper_rst_n) begin
        if (!upper_rst_n)
            count[11:1] <= 11'd0;
        else
            count[11:1] <= count[11:1] + 11'd1;
    end

endmodule
